.. ---------------------------------------------------------------------------
.. design_review.rst : review findings against the plan and their cover
.. ---------------------------------------------------------------------------

=========================
misbal design review
=========================

1. Findings
===========

The plan was read by reviewers who had no part in it. They worked each case
by hand from the plan and the PDK's model cards, and nothing was simulated
at that stage. The table below gives every finding with its severity, the
fix now in the design (or the reason for none) and the run or test that
covers it. Figures come from ``signoff run signoff/misbal.toml`` with the
drawn core extracted at the four locked corners, or from an operating-point
run of the schematic at tt where a device figure is quoted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The unequal CG and CS signal currents flow through the 1 nH bond
       wire, which an undamped 10 to 20 pF decoupling leaves inductive at
       1 GHz. The ripple reaches both outputs as common mode, and the phase
       error after trim reaches 11 to 53 degrees.
     - high
     - 100 pF of MOS decoupling behind 3 ohm on the supply of R1
       (``misbal.spice``), about 4 ohm and resistive at 1 GHz. With the
       complementary pair, R2 returns to M and M2P to VDDP, so only the CG
       current reaches the bond wire.
     - Row ``output_common_mode`` (``ac``, at most -25 dB at 1 GHz) and
       row ``phase_error`` at every corner and sample (``trim``).
   * - R2
     - A plain M2 = 4 M1 with R2 = R1/4 ignores gmb1 and the Cc divider, so
       the CS path is 2 to 3.9 dB low at code 16 and code 31 cannot reach
       balance.
     - high
     - R2 (13 units of the R1 unit) and the base current (8 units of the
       DAC's 8 uA) were set by simulation so that codes 14 to 20 are found
       at tt, body effect and dividers included. CcN (6 pF) and CcP (12 pF)
       are 50 and 24 times their devices' gate capacitance at tt (operating
       point of the schematic, made outside the project's commands); their
       ratio shares the drive between the halves (Design failures,
       sections 1.17 and 1.19).
     - ``trim`` prints ``code`` and ``imbalance_pre_db`` at every corner.
       pytest covers the search at codes 0 and 31 and with a
       non-monotonic step (``tests/test_trim.py``).
   * - R3
     - The sink's gate driven from a 1:N mirror carries the reference
       leg's noise N times over to RFIN, which would give an NF of 6 to
       8 dB.
     - high
     - 20 kohm and 2 pF at the sink gate (4 MHz).
     - ``noise`` at every corner. The device breakdown of ``make
       noise-breakdown`` lists the bias network's share.
   * - R4
     - The first noise budget took gamma = 1 and no flicker noise.
     - high
     - The budget is now checked against the PDK's own noise. M2N runs at
       L = 0.18 um and M2P at 0.15 um (not 0.3 um, see R7), where their
       flicker noise stays under 0.1 % of F at 300 MHz. Device noise is simulated at the
       corner's temperature with the source at 290 K.
     - ``noise`` prints ``nf_300_db`` and ``nf_max_db`` at every corner.
       ``make noise-breakdown`` at tt.
   * - R5
     - M2's own second-order distortion reaches node B alone, and noise
       cancelling does not remove it.
     - high
     - M2 is now the complementary pair of R9, whose square-law terms
       subtract at B. The model fits each device's DC sweep in gate and
       drain, so the cross term is seen.
     - Rows ``iip2`` and ``iip2_difference`` (``model``) and
       ``iip2_code16`` (``iip3``) at every corner; ``iip2`` and
       ``iip2_code16`` stand in ``signoff/pending`` with their figures.
   * - R6
     - A 200 ohm sink degeneration leaves the sink about 0.1 V at ss_hot,
       in triode.
     - medium
     - 130 ohm at 1.94 mA (0.25 V). RFIN is set to 0.54 V by the M1
       replica standing on 5.1 kohm.
     - Rows ``sink_headroom`` and ``g1_headroom`` of
       ``signoff/misbal.toml`` at every corner. ``tran`` also prints
       ``rfin_dc_v``.
   * - R7
     - M2's Miller capacitance through Cc puts about 1 pF on RFIN, and
       S11 reaches -12 to -13 dB at ss_hot.
     - medium
     - Both CS devices are cascoded and short. The first cut without the
       cascode gave -8.9 dB at tt (Design failures, section 1.1), and the
       first complementary pair -10.3 dB at ss_hot (section 1.10).
     - Row ``s11`` at every corner.
   * - R8
     - A gm/Id of 10 to 14 S/A for M1 contradicts gm1 + gmb1 = 20 mS at
       1.7 mA.
     - medium
     - M1 is sized by its input conductance. 18 fingers of 5 um at
       1.94 mA give gm1 + gmb1 of 24 mS at tt (operating point of the chain
       with the core extracted, made outside the project's commands), and
       the input inductor holds S11 at -18.7 dB or better.
     - Row ``s11`` at every corner.

2. Second review
================

A second reading of the first plan found three more cases. Each held for
the plan and is entered below. S1 led to the complementary CS stage of
section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - M2 drives a fixed load, so the slope of its gain against bias,
       through which the trim works, is its second-order coefficient. A
       trim range of 1.8 dB implies an IIP2 near +8 dBm.
     - high
     - Closed by the complementary CS stage (R9 below).
     - See R9.
   * - S2
     - The trim bench searched a new code at every corner, while a die is
       trimmed once and then used hot and cold.
     - high
     - The ``trim`` bench searches at 1.8 V and 27 C on the corner's
       process and mismatch draw, then holds that code at the corner's
       supply and temperature. This exposed two ratio faults at ss_cold,
       both fixed (Design failures, section 1.4).
     - Rows ``amplitude_imbalance`` and ``phase_error``, 20 samples at
       each corner. ``tests/test_trim_bench.py``.
   * - S3
     - Node B at ss_cold and code 31 leaves a DC-coupled follower's sink
       in triode, which turns the trim backwards.
     - high
     - The followers are AC coupled (2 pF MIM) with their own gate bias, so
       both outputs sit at the sink replica's voltage whatever B does.
     - Rows ``cascode_headroom_code31`` and ``output_level`` of
       ``signoff/misbal.toml`` at every corner.

3. Review of the complementary CS stage
=======================================

The first chain measured a transistor IIP2 of +5.3 to +7.4 dBm at code 16
with one cascoded NMOS as M2. The plan was revised to a complementary CS
pair and read again by a reviewer with no part in it. The findings are
below. Figures come from ``signoff run signoff/misbal.toml`` with the
drawn core extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R9
     - One NMOS M2 trimmed through its own bias fixes IIP2 near +8 dBm,
       because the slope of gm2 against Vgs, through which the trim works,
       is twice its second-order coefficient.
     - high
     - M2N (26 fingers) and M2P (104 fingers) share 4.2 mA at code 16,
       both cascoded and both driven from RFIN through their own MIM
       capacitors. M2P was sized on the chain bench for the least product
       at f2 - f1 (80 to 240 fingers tried). The transistor IIP2 at code
       16 rose from +5.3 to +7.4 dBm to +16.2 to +19.8 dBm, which misses
       +26 dBm because the product at f1 + f2 is M1's own, left
       uncancelled by the input capacitance (Design failures, 1.9).
     - Row ``iip2_code16`` at every corner and the model's ``iip2`` row,
       both pending with their figures; ``iip2_difference`` (model, met).
       ``make iip2-check`` at the trimmed code.
   * - R10
     - M2P's source on the bond-wire supply swings with the signal
       currents, so the square-law terms of M2N and M2P no longer cancel.
     - high
     - M2P and its replica sit on VDDP, fed from VDD through 3 ohm and
       held by 0.5 nF of MOS capacitance in ``misbal_hold``, which gives
       0.33 to 0.37 ohm from 0.9 to 1.0 GHz at tt, ss_hot and ff_cold
       (``.ac`` of the schematic with a current probe, made outside the
       project's commands and not kept). M2P was sized on the chain bench
       with the bond wire in place.
     - Row ``iip2_code16``. The model's chain runs carry the bond wire and
       VDDP, and its M2P drive is divided by 1 + gmP ZP with VDDP's
       measured impedance (rows ``iip2``, ``iip2_difference``).
   * - R11
     - M1's product at f2 - f1 cancels only where the paths balance at
       100 MHz, which 100 pF at M does not allow.
     - high
     - M is held by 0.6 nF of low-threshold gate and a follower, which
       gives abs(Z_M) = 0.038 R2 at 100 MHz (``.ac`` of the schematic at
       tt, made outside the project's commands and not kept).
     - The model evaluates each path at f2 - f1 and f1 + f2 (rows
       ``iip2`` and ``iip2_difference``, the latter +20.6 dBm at ss_hot).
   * - R12
     - B lags A through the cascode nodes, so padding at B makes the
       phase error worse.
     - high
     - The padding moved to A (45 fF), sized on the phase at 1 GHz at tt
       with the drawn core extracted, whose B carries 210 fF of wiring.
       With the followers drawn, their coupling MIM's bottom plate loads A
       through the MIM, and the padding is now 14 fF (Design failures,
       section 3.16).
     - Row ``phase_error`` at every corner and sample.
   * - R13
     - The DAC is linear in current while the gain rises more slowly, so
       the step and range change along the code, and the 9 mA sizing
       exceeds 35 mW at code 31.
     - medium
     - 5.0 mA at code 16. The CS gain rises more slowly than the square
       root of current, so the DAC unit is 8 uA, twice the bias unit,
       which still leaves code 31 only about 1.1 dB above code 16.
     - Rows ``amplitude_imbalance`` and ``power_code31``.

4. Review of the second-order budget at f1 + f2
===============================================

With the complementary pair in place every binding row held on the
extracted core except IIP2, set by M1's product at f1 + f2. The plan's
budget for that product was rewritten from the measured input capacitance
and a DC study of M1, and read by a reviewer with no part in it. The
findings are below. Figures come from ``signoff sim`` runs of the named
bench at the four locked corners with the drawn core extracted, unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R14
     - At ss_hot node A falls to 0.97 V at 2.0 mA and 0.81 V at 2.5 mA,
       so a higher M1 current for a lower second-order coefficient leaves
       M1 in triode at the two-tone swing. The DC study held the drain at
       its 1.8 V level.
     - high
     - M1 was raised only to 1.94 mA (108 uA a finger), with the series
       inductor carrying most of the gain at tt and ss_hot. A cascode on M1
       is known not to fit (Design failures, section 1.12).
     - Row ``sink_headroom`` (0.080 V at ss_hot) and ``iip2_code16`` at
       every corner (iip3 bench).
   * - R15
     - A higher I1 lifts G1, which leaves the PMOS that feeds the M1
       replica 0.04 to 0.13 V at ss_cold, while less sink degeneration
       raises the sink's noise.
     - high
     - RFR was cut from 6.5 to 5.1 kohm with the current, so RFIN stays at
       0.54 V at tt and G1 keeps 0.205 V at ss_hot. The sink's
       degeneration went from 173 to 130 ohm to hold its margin, which
       raised NF at ss_hot from 4.60 to 4.69 dB.
     - Rows ``g1_headroom`` and ``sink_headroom`` (tran) and
       ``noise_figure`` (noise) at every corner.
   * - R16
     - The levers that fit M1 (density, Cin cuts) give at most 7.8 dB
       against a gap of up to 9 dB at code 16.
     - high
     - The kit's series inductor (R18), and M1 at 108 uA a finger. The
       cold corners keep a gap (+21.4 dBm at ff_cold against +26 dBm),
       recorded with the attempts of Design failures, section 1.19. The
       model's row ``iip2`` after trim is met at every corner.
     - Row ``iip2_code16`` (pending with its figure), the model's ``iip2``
       row and ``make iip2-check``.
   * - R17
     - The pair's own product, budgeted 20 dB below a single NMOS, lies
       near +25 dBm, under the +26 dBm row.
     - medium
     - The iip3 bench prints the products at f2 - f1 and f1 + f2 apart.
       The drive split moved to CcN 6 pF and CcP 12 pF, the best balance
       found over the corners, and the product at f2 - f1 reads +23.2 dBm
       at ss_hot. The pair's balance still drifts with temperature, so the
       split alone cannot centre it (Design failures, section 1.19).
     - Figures ``iip2_difference_code16_dbm`` and ``iip2_sum_code16_dbm``
       of the iip3 bench at every corner.
   * - R18
     - The series inductor had been dismissed on a miscomputed cutoff. An
       inductance of 2 to 3 nH between the pad and the devices lowers M1's
       residue at 1.9 GHz and improves S11.
     - medium
     - Half of the kit's ind_05_125 (2.9 nH, its loss and substrate network
       from the kit's model) sits between RFIN and S1 in ``misbal_input``.
       The product at f1 + f2 rose from +18.8 to +26.3 dBm at tt and from
       +16.7 to +27.4 dBm at ss_hot, and S11 from -11.8 to -22.5 dB at tt.
       The model takes the source network as S1 sees it from its own copy
       in the chain deck.
     - Rows ``s11``, ``noise_figure`` and ``gain`` at every corner;
       ``iip2_code16``; the model's row ``model_iip2_code16``.

5. Review of power-down, the crossed corners and the remaining cells
====================================================================

Every binding row held at the four locked corners with the core
extracted. The plan then added a power-down mode, a noise budget for the
crossing at 85 C and 1.62 V with resistors low, and the drawing of the
input, bias, hold and follower cells. A reviewer with no part in these
sections read them with the specification and the landed netlists. The
findings are below, with the run that shows each. R22 and R23 concern
the drawing of the four cells, L1 was found while they were drawn, and
L2 afterwards.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R19
     - The tracking cascode bias is a loop with a zero-current state
       (xpvc feeds the VC string, and VC gates the cascodes that carry the
       replica currents into D2 and D2P). A power-down that leaves VC low
       leaves the CS path dead after wake, with the chain's gain still
       near 11 dB.
     - high
     - Shown on the enable bench at tt without a start-up path: the gain
       after wake stayed 5.92 dB below the gain with EN held high (Design
       failures, section 1.22). A 100 us supply ramp with EN high started
       the same loop. An NMOS follower from VDD, gated by D2, now drives VC
       while D2 sits near VDD, and is off in operation. The power-down
       pulls VC to VSS, so every wake passes through the start-up path.
       The gain after wake now agrees with EN held high within 0.0004 dB,
       the wake takes 0.57 to 0.93 us, and the gain after a 1 us supply
       ramp agrees with the operating point within 0.0001 dB at every
       locked corner (sign-off run, every drawn cell extracted), and within
       0.00003 dB after a 100 us ramp.
     - Locked row ``startup`` (bench ``startup``, 1 us ramp, every corner),
       ``make startup-ramp`` (100 us ramp), rows ``wake_time`` and
       ``enable_gain_error`` (bench ``enable``, every corner).
   * - R20
     - Grounding IREF's diode with EN low grounds the pin, so a reference
       fed from the supply source adds at least 20 uA to the idle
       current, while splitting the diode leaves the reference no path.
     - high
     - The fixture feeds the reference from a supply of its own, so the
       supply's current is the macro's alone. An NMOS switch clamps IREF
       to VSS while EN is low. The VDD pin then carries 0.002 to
       0.010 uA and IREF sits at 11 to 25 mV at the locked corners
       (sign-off run), and 0.37 uA at the hot fast crossing at 1.62 V
       (``make crossed``).
     - Row ``pd_current`` and the printed ``iref_off_v`` (bench
       ``enable``, every corner).
   * - R21
     - The levers for noise at the low-resistor hot crossing collide with
       the headroom rows: a fifth R1 unit lowers R1, three units leave M1
       no room at ss_hot, more sink degeneration costs the sink's margin,
       and a higher RFIN costs G1's headroom.
     - medium
     - The CG sink and its reference were widened from 12 to 14.4 um for
       a lower Vdsat, and the follower sinks stand on 68 ohm with the VNF
       replica degenerated the same way and xpgf raised to 11 units so it
       keeps its headroom at 1.62 V. The crossing then read 4.99 and
       4.95 dB (schematic) with 0.054 V of sink margin at ss, which meets
       the specification's 5 dB and the sink's margin but not the plan's
       4.8 dB. With every cell drawn it reads 4.97 and 4.94 dB on the
       schematic and 5.15 and 5.09 dB extracted, over the specification's
       5 dB (Design failures, section 1.23). A finer R1 unit (+10 and +15 %) reached 4.84 and 4.79 dB but
       costs the IIP2 row at ss_cold, more follower current costs it at
       ff_cold, and a sink shorter than the plan's 0.5 um reached 4.81 dB.
       The case stays in ``signoff/pending`` with its attempts (Design
       failures, section 1.21).
     - ``make crossed`` (report "misbal at crossed corners"), rows
       ``noise_figure``, ``sink_headroom`` and ``g1_headroom`` at every
       locked corner.
   * - R22
     - Magic extracts a drawn spiral as plain metal, which merges RFIN and
       S1 and removes the input inductor from the extracted chain.
     - high
     - The inductor left ``misbal_input`` for a cell of its own,
       ``misbal_ind``, which ``signoff/misbal.toml`` lists with no layout
       key, so every bench simulates the kit's subcircuit. The input
       network is drawn and extracted without it. The black box that the
       macro's extraction is to call, with RFIN and S1 labelled on both
       sides, belongs to the macro's assembly and is not built yet.
     - ``signoff run signoff/misbal.toml`` (note "misbal_ind: simulated
       from the SPICE netlist"), ``signoff run
       signoff/misbal_input.toml``. The macro part is listed in
       ``signoff/pending`` (``misbal_macro``).
   * - R23
     - VDDP's 0.5 ohm at 1 GHz is shown only on the schematic.
       Capacitance-only extraction leaves out the strap between the hold
       cell's capacitance and M2P's sources, whose resistance and
       inductance can raise the pair's product at f1 + f2 by up to 3 dB.
     - high
     - The hold cell brings VDDP out along its whole west edge, on met5
       over VSS on met4, so that the edge can sit against the core's top
       edge over the M2P block. The top schematic carries lumped
       estimates for that floorplan: VDDP 0.07 ohm and 5 pH, its VSS
       return 0.07 ohm, M 1.5 ohm and 60 pH, S1 0.2 ohm and 15 pH, with
       the reasoning beside each. With every cell drawn and these straps
       in place the model's IIP2 row holds +20.5 dBm at ff_cold (190 of
       200 draws) and the transistor IIP2 at code 16 reads +21.3 dBm there
       (sign-off run). The resistance inside the core is a larger effect,
       given under L1.
     - Rows ``iip2`` and ``iip2_code16`` with every cell extracted and the
       straps in the top schematic. The straps themselves are checked when
       the macro is assembled (``misbal_macro`` in ``signoff/pending``).
   * - L1
     - Capacitance-only extraction also leaves out the resistance inside
       the core (the VDDP and VSS buses, B, DN, DP and the sources' rows),
       and the pair's cancellation and M1's at f1 + f2 both hang on it.
     - high
     - Shown by simulating the ``iip3`` bench on a copy of the
       configuration with the core extracted with resistance
       (``parasitics = "rc"``, about 13,000 resistors) and the other cells
       from their schematics, against the same netlists extracted with
       capacitance only. The transistor IIP2 at code 16 moves from +28.6 to
       +26.4 dBm at tt (the product at f2 - f1 from +34.5 to +26.4 dBm) and
       from +21.5 to +34.2 dBm at ff_cold. At ss_hot, with the straps in
       the top schematic, it falls from +23.0 to +13.2 dBm, because the
       product at f1 + f2 falls from +34.6 to +13.2 dBm, and IIP3 falls
       from +0.4 to -1.4 dBm. No fix yet: the core's buses are to be
       widened where such runs show the resistance that matters, and the
       sign-off is to simulate the core with resistance, which takes about
       ten times as long a run.
     - Not built yet. Listed in ``signoff/pending`` (``core_resistance``).
   * - L2
     - A 1 nH VSS bond drops the transistor IIP2 at code 16 at
       ff_cold from +21.3 to +19.5 dBm.
     - high
     - None. The datasheet requires VSS with no series impedance.
     - Design failures, section 1.25 (a run outside the project's
       commands).
