.. ---------------------------------------------------------------------------
.. datasheet.rst : misbal balun LNA datasheet
.. ---------------------------------------------------------------------------

=============================================================
misbal: noise-cancelling balun LNA for SKY130, 0.3 to 1.0 GHz
=============================================================

1. Description
==============

misbal is a single-ended to differential low-noise amplifier hard macro for
SKY130. It takes a 50 ohm antenna and drives a differential passive mixer
through source followers, for the MedRadio band at 403 MHz and the ISM bands
at 433 MHz and 868 to 915 MHz, from 1.62 to 1.98 V and -40 to 85 C.

A common-gate device M1 matches the antenna (gm1 + gmb1 of 20 to 28 mS over
the corners, operating point of the chain with the core extracted) and
drives load R1 at node A. Half of the PDK's ind_05_125 (2.9 nH) joins the
pin RFIN to M1's source node S1, so that the source seen from M1 is less
capacitive at the second-order sum frequency and M1's distortion is
cancelled there as well. A complementary common-source pair, M2N and M2P,
both cascoded and sharing one current, senses S1 through its own coupling
capacitors and drives R2 at node B. With (gm2N + gm2P) k R2 equal to
(gm1 + gmb1) R1, the noise and distortion of M1 reach A and B in phase and
leave the differential output, while the signal reaches them in antiphase.
The pair's square-law terms subtract at B. R2 returns to node M, held at DC
by a follower and at RF by 0.6 nF. M2P runs from its own decoupled rail
VDDP. A 5-bit binary current DAC on the TRIM pins sets the pair's current
and is searched at production test to balance the outputs.

The signal path and the bias are drawn below.

::

          VDD (bond wire; 100 pF MOS decoupling behind 3 ohm on chip)
           |                    |__ 3 ohm __ VDDP (0.5 nF)
          R1                                  |
           |                   M2P <- CcP 12 pF          misbal_buf
           |                   M2PC (VCP)                2 pF --> SF --> OUTP  300 fF
   RFIN -L- S1 -- M1 (CG) -- A B -- R2 -- M (0.6 nF, follower to VNM)
     | 2.9 nH |   G1 bypassed |M2NC (VC)                 2 pF --> SF --> OUTN  300 fF
    pad       |          14 fF M2N <- CcN 6 pF
   200 fF     +-- CcN, CcP     |
              |               VSS
              sink (I1)  misbal_bias <-- IREF 20 uA: replicas D2 (M2N) and D2P (M2P),
                                         both fed with 8 x 8 uA + DAC (TRIM[4:0]) x 8 uA;
                                         VC and VCP from strings of cascode fingers

The macro is built from six leaf cells, each one hand-written SPICE file.

============  ==========================================================================
Cell          Contents
============  ==========================================================================
misbal_core   M1 (18 fingers), M2N and M2NC (26 each), M2P and M2PC (104 each), R1 (4
              units) and R2 (13 units) of res_high_po, 14 fF padding at A, trim DAC
misbal_ind    input inductor, half of ind_05_125 (the kit's subcircuit)
misbal_input  CG sink over 130 ohm with a filtered gate, G1 bypass, CcN and CcP, gate
              resistors
misbal_bias   IREF mirror, M1 replica for G1, M2N and M2P replicas from one base-plus-DAC
              sum, VC and VCP from strings of cascode fingers at the replica sum,
              references for M and the followers, EN buffer and power-down
              switches, start-up follower of VC
misbal_hold   follower and sink holding M, M's capacitance, VDDP's feed and decoupling
misbal_buf    coupling capacitors, source followers and their sinks over 68 ohm
misbal        the six cells, supply decoupling, strap and wire-load estimates between cells
============  ==========================================================================

2. Ports
========

The top cell ``misbal`` has the ports below, in this order. DC levels are
from the ``tran`` bench of ``signoff run signoff/misbal.toml`` at tt with
every drawn cell extracted (commit 49332ab).

==============  =========  =================================================================
Port            Direction  Function
==============  =========  =================================================================
VDD, VSS        supply     1.62 to 1.98 V, ground
RFIN            input      50 ohm RF input, 0.54 V DC at tt, AC coupled on the board
OUTP, OUTN      output     buffered CG and CS outputs into 300 fF each, 0.817 V DC at tt
IREF            input      20 uA sunk from the pin into an NMOS diode
TRIM0 .. TRIM4  input      CMOS levels, TRIM4 the MSB, code 16 nominal
EN              input      CMOS level, high to amplify, low to power down (section 5)
==============  =========  =================================================================

3. Operating conditions
=======================

Every figure in this datasheet holds under the conditions below, which are
those of the benches.

=======================  ==========================================================
Condition                Value
=======================  ==========================================================
Supply                   1.62 to 1.98 V through a 1 nH, 0.2 ohm bond wire
Ground                   VSS on the ground of the source and the load, with no
                         series impedance
Temperature              -40 to 85 C
Process corners          tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C, R and C high),
                         ss_cold (1.62 V, -40 C, R and C high), ff_cold (1.98 V,
                         -40 C, R and C low)
Reference                20 uA into IREF, from a supply of its own
Enable                   EN high, except on the enable bench
Source                   50 ohm through 1 nF, with a 200 fF pad at RFIN
Load                     300 fF on each output (passive mixer)
Trim                     code 16 for gain, noise figure and S11, which also hold
                         at the codes that the search of section 7 finds. At
                         ss_hot the noise figure fails the 5 dB limit at codes
                         5 and below.
=======================  ==========================================================

4. Electrical characteristics
=============================

The table holds every row of the specification at tt and at the worst of
the four locked corners. Transistor figures come from one
``signoff run signoff/misbal.toml`` at commit 49332ab, with the five drawn
cells extracted (Magic, capacitance only, parallel fingers merged) and the
input inductor from the kit's subcircuit, and the straps between cells as
estimated in section 9. Model figures come from that run's ``model`` bench.
The balance rows take 20 mismatch samples at each corner, the IIP2 row 200
draws of the model. Supply power is the VDD pin's alone, because the
benches feed the 20 uA reference from a supply of its own.

====================================  ==========  ==========  ====================  =========  ========================
Row                                   Limit       tt          Worst corner          Source     Status
====================================  ==========  ==========  ====================  =========  ========================
Gain, tran at 915 MHz, code 16        >= 10 dB    17.7 dB     16.7 dB (ff_cold)     extracted  met
Gain, 0.3 to 1.0 GHz                  >= 10 dB    17.6 dB     16.6 dB (ff_cold)     extracted  met
Noise figure, 0.3 to 1.0 GHz          <= 5 dB     4.07 dB     4.60 dB (ss_hot)      extracted  met
S11 with 200 fF pad, 0.3 to 1.0 GHz   <= -10 dB   -18.6 dB    -17.2 dB (ss_cold)    extracted  met
Amplitude imbalance after trim        <= 0.5 dB   0.07 dB     0.24 dB (ss_cold)     extracted  met
Phase error after trim                <= 5 deg    0.41 deg    2.17 deg (ss_hot)     extracted  met
IIP3, 900 and 1000 MHz                >= -12 dBm  +4.2 dBm    +0.1 dBm (ss_hot)     extracted  met
IIP2 after trim, 190 of 200 draws     >= +20 dBm  +24.9 dBm   +20.5 dBm (ff_cold)   model      met on C-only extraction
Power at code 16                      <= 35 mW    22.8 mW     (tt only)             extracted  met
Start-up gain change, 1 us ramp       <= 0.2 dB   0.00003 dB  0.0001 dB (ss_hot)    extracted  met
Model gain error at 400 MHz           <= 0.5 dB   0.08 dB     0.08 dB (ff_cold)     model      met
Model gain error at 915 MHz           <= 0.5 dB   0.06 dB     0.08 dB (ff_cold)     model      met
Noise figure at 915 MHz (stretch)     <= 3.0 dB   4.01 dB     (tt only)             extracted  missed
IIP2 after trim (stretch)             >= +30 dBm  +24.9 dBm   +20.5 dBm (ff_cold)   model      missed
====================================  ==========  ==========  ====================  =========  ========================

On capacitance-only extraction the IIP2 row is met at every corner, with
0.5 dB to spare at ff_cold, where the product at f1 + f2 is the lower. It
had 0.7 dB with only the core drawn and 0.1 dB once the other cells were
drawn, until the padding at A was cut to 14 fF for the followers' load
(Design failures, section 3.16). With the core's wiring resistance the
transistor IIP2 at code 16 falls below +20 dBm at ss_hot (section 9).
Inductance in the VSS return lowers the IIP2 at f1 + f2, and a 1 nH,
0.2 ohm ground bond wire like the supply's fails the IIP2 limit at
ff_cold, where it takes the transistor IIP2 at code 16 from +21.3 to
+19.5 dBm, a fall of 1.8 dB against the row's 0.5 dB of margin (``iip3``
bench on a copy of the fixture with VSS bonded, schematic, commit ca5af00,
a run outside the project's commands). The noise figure at 915 MHz and
the IIP2 stretch goal are missed and gate nothing.

The project holds the design to further rows of its own in the same run,
listed below.

=======================================  ==========  ==============  ==========================  ======
Row                                      Limit       tt              Worst corner                Status
=======================================  ==========  ==============  ==========================  ======
CG sink Vds less Vdsat                   >= 0.05 V   0.124 V         0.093 V (ss_hot)            met
VDD less G1                              >= 0.2 V    0.462 V         0.205 V (ss_hot)            met
M2N margin, codes 0 and 31               >= 0.05 V   0.214, 0.247 V  0.162 V (ss_cold, code 0)   met
M2NC margin, codes 0 and 31              >= 0.05 V   0.346, 0.162 V  0.080 V (ss_hot, code 31)   met
M2P margin, codes 0 and 31               >= 0.05 V   0.184, 0.241 V  0.092 V (ss_cold, code 31)  met
M2PC margin, codes 0 and 31              >= 0.05 V   0.562, 0.267 V  0.179 V (ss_hot, code 31)   met
M less VNM, codes 0 and 31               <= 0.05 V   0.020, 0.017 V  0.039 V (ff_cold, code 0)   met
Power at code 31                         <= 35 mW    28.6 mW         (tt only)                   met
Output DC level                          0.5-0.9 V   0.817 V         0.761 to 0.838 V            met
Output common mode at 1 GHz              <= -25 dB   -45.9 dB        -30.9 dB (ss_hot)           met
Idle current with EN low                 <= 1 uA     0.004 uA        0.010 uA (ss_hot)           met
Wake time                                <= 2 us     0.71 us         0.93 us (ss_hot)            met
Gain after wake less gain with EN high   <= 0.1 dB   0.0001 dB       0.0004 dB (ss_hot)          met
Transistor IIP2 at code 16               >= +26 dBm  +27.2 dBm       +21.3 dBm (ff_cold)         missed
Model IIP2 at f2 - f1, 190 of 200 draws  >= +20 dBm  +29.7 dBm       +22.4 dBm (ss_hot)          met
Model less transistor IIP2 at code 16    <= 1 dB     0.17 dB         0.42 dB (ss_cold)           met
=======================================  ==========  ==============  ==========================  ======

The replicas carry 192 uA at code 16 and the DAC adds 8 uA a code. The
output common mode is the ratio of the outputs' sum to their
difference. The transistor IIP2 at code 16 is read by the ``iip3`` bench
for each product apart, as below.

=======  ============  ============
Corner   f2 - f1       f1 + f2
=======  ============  ============
tt       +34.7 dBm     +27.2 dBm
ss_hot   +22.8 dBm     +38.6 dBm
ss_cold  +41.2 dBm     +23.6 dBm
ff_cold  +26.6 dBm     +21.3 dBm
=======  ============  ============

The crossed corners of ``make crossed`` (report "misbal at crossed
corners", schematic) cross process, supply, temperature and the resistors
in ways that the locked corners do not. Every binding row and every
power-down row holds at all seven. The figures below are those that come
nearest their limits.

==========  =======  ===========  ============  =========  ==================
Corner      NF max   Sink margin  Idle, EN low  Wake time  IIP2 at code 16
==========  =======  ===========  ============  =========  ==================
sf_room     3.93 dB  0.126 V      0.002 uA      0.67 us    +34.0 dBm
sf_cold     3.21 dB  0.135 V      0.001 uA      0.66 us    +22.4 dBm (missed)
fs_room     3.95 dB  0.121 V      0.012 uA      0.63 us    +28.4 dBm
fs_cold     3.30 dB  0.128 V      0.001 uA      0.68 us    +26.4 dBm
ff_hot_low  4.94 dB  0.069 V      0.373 uA      0.50 us    +25.8 dBm (missed)
ss_rc_low   4.97 dB  0.054 V      0.009 uA      0.56 us    +27.1 dBm
ff_rc_high  3.00 dB  0.194 V      0.002 uA      0.77 us    +21.3 dBm (missed)
==========  =======  ===========  ============  =========  ==================

At 85 C and 1.62 V with resistors low (ss_rc_low and ff_hot_low) the noise
figure meets the specification's 5 dB on the schematic but not the 4.8 dB
that the plan budgets there, and with every drawn cell extracted the noise
bench reads 5.15 and 5.09 dB there, over the specification's 5 dB. At ss
and ff, 85 C with resistors low, the noise figure at code 16 is over 5 dB
at every supply from 1.62 to 1.98 V, not at 1.62 V alone, and reads
5.01 dB at 1.98 V at both (``signoff sim`` of the noise bench at ss_rc_low
and ff_hot_low with ``--at vdd=1.62,1.80,1.98``, every drawn cell
extracted, commit ca5af00, Design failures, sections 1.21 and 1.24). The
hot fast crossing holds the largest leakage with EN low, 0.37 uA at
1.62 V. At ff and 85 C the idle current rises with supply, to 0.76 uA at
1.98 V (``signoff sim`` of the enable bench at ff_hot_low with
``--at vdd=1.62,1.80,1.98``, schematic, commit ca5af00).

5. Power-down and start-up
==========================

EN high is normal operation. With EN low, every branch current of the
macro stops. A minimum-size inverter pair in misbal_bias buffers the pin,
and small switches act on bias nodes only: PB is pulled to VDD, which stops
the DAC, the replica feed and every PMOS mirror, and D2, VC, G1, VBS, VGF,
VNF, VGM and VNM are pulled to VSS, D2P and VCP to VDDP. No switch sits on
an RF node. The reference may keep flowing into IREF while EN is low. An
NMOS switch then clamps the pin to VSS, so the reference has a path and no
junction is forward biased. The TRIM pins may sit at either level, because
they drive gates only, and the trim code needs no reload after a wake.
M floats while EN is low and is pulled back by the hold follower on wake.

The cascode bias VC and the replica cascodes form a loop with a
zero-current state, which the power-down enters by pulling VC low. An NMOS
follower from VDD, gated by D2, drives VC while D2 sits near VDD, which
happens only when the replicas carry no current, so the loop restarts on
every wake and from every supply ramp. In operation D2 sits about 0.4 V
below VC and the follower is off.

To power down, EN is taken low. To wake, EN is raised. The wake is set
first by PB, whose PMOS gates (about 6 pF by their area) the reference
pulls down from VDD in about 0.15 us, then by G2P, which settles from VDDP
through its 10 kohm gate resistor against CcP (node voltages of the
``enable`` deck at ss_hot on the schematic, a run outside the project's
commands). The table below gives the figures of the
``enable`` and ``startup`` benches in the sign-off run of section 4 (commit
49332ab), with every drawn cell extracted. The
idle current is the VDD pin's current, read from a transient with EN low
after the bias has settled, with the reference fed from its own source.
The wake time runs from EN's rising edge (100 ps) until the output
amplitude of a -40 dBm tone at 915 MHz, read cycle by cycle, stays within
0.5 dB of its settled value, from the state that a long power-down leaves.
The gain error is the settled gain after wake less the gain with EN held
high. The start-up gain change is the gain after a 1 us supply ramp from
every node at 0 V less the gain from the operating point.

=======  ============  ============  =========  ==========  ===============
Corner   Idle current  IREF, EN low  Wake time  Gain error  Start-up change
=======  ============  ============  =========  ==========  ===============
tt       0.004 uA      16 mV         0.71 us    0.0001 dB   0.00003 dB
ss_hot   0.010 uA      25 mV         0.93 us    0.0004 dB   0.0001 dB
ss_cold  0.002 uA      17 mV         0.90 us    0.0002 dB   0.00008 dB
ff_cold  0.003 uA      11 mV         0.57 us    0.0001 dB   0.00003 dB
=======  ============  ============  =========  ==========  ===============

With a 100 us supply ramp the start-up gain change is 0.00003 dB or less
at every corner (``make startup-ramp``, every drawn cell extracted).

With EN high the power-down and start-up devices move no node of the
operating point by more than 0.011 mV and add at most 0.015 fF to any RF node
(RFIN, S1, A, B, G2N, G2P, OUTP, OUTN), against 1 mV and 5 fF. These
figures come from ``make enable-load``, which runs the schematics with and
without these devices at the four locked corners (report "misbal
power-down devices at the bias and RF nodes", ``doc/enable_load.rst``).

6. Typical curves
=================

The curves below come from the runs named with each, on the netlists of
commit 49332ab except where the entry says otherwise.

- ``doc/plots/model_agreement.png``: gain and noise figure against frequency
  at the four corners, model lines over transistor points with every drawn
  cell extracted (``make model-report``).
- ``doc/plots/response_tt.png``: gain, S11 and noise figure at tt from 0.1
  to 3 GHz on the schematic (``make plots``).
- ``doc/sweeps.rst`` and its plots: gain, noise figure and S11 against
  frequency at every corner with every drawn cell extracted, imbalance and phase
  against code, IIP3 against input power with the slopes
  (``make sweeps``).
- ``doc/plots/drawn_cells.png``: the five drawn cells side by side (``make layout-plot``).

7. Trim and production test
===========================

The tester applies -40 dBm at 1 GHz to RFIN, reads the amplitudes of OUTP
and OUTN (a single-bin DFT over whole cycles), and searches the code by
successive approximation on the sign of 20 log(|OUTP| / |OUTN|), MSB first,
keeping a bit while OUTP is the larger. It then measures the neighbours of
the result within 0 to 31 and keeps the code of least imbalance among all
the codes measured, at most 7 measurements. A higher code raises the CS
path's gain.

The ``trim`` bench runs this search on the transistors at 1.8 V and 27 C on
each corner's process and mismatch draw, then holds the code at the
corner's own supply and temperature. In the sign-off run the imbalance at
code 16 before trim spans -0.73 to +0.53 dB over 80 samples and the codes
found span 12 to 21. At the first and last code found at each corner
(with 11 at ss_cold, from ``make mismatch``) the gain reads 16.7 to
18.6 dB, the noise figure 4.72 dB at worst (ss_hot, code 12) and S11
-17.2 dB at worst. At ss_hot the noise figure reads 5.05 dB at code 5 and
5.50 dB at code 0 (``signoff sim`` of the ``ac`` and ``noise`` benches
with ``--at code=...``, every drawn cell extracted, commit ca5af00). On
100 samples at
ss_cold (``make mismatch``), the worst corner of that run for imbalance,
the imbalance after trim is 0.261 dB at worst and 0.235 dB at the 95th
percentile, and the phase error 0.61 degrees at worst.

8. Error model
==============

``misbal/model.py`` writes the chain as two coupled nodes (S1 and A,
joined by M1 with its gate nearly at AC ground), node B driven from S1 by
the pair's transconductance through the cascode nodes, and the followers.
Gain, noise figure, imbalance against code and IIP2 follow from these node
equations. With no capacitance, a matched input and balanced paths, its
noise factor reduces to F = 1 + gamma/(gm2 RS) + RS/R1 + 1/(gm2 R1), plus
the sink and follower terms (a pytest checks this).

The command bench ``model`` takes every parameter from block simulations at
the same corner and never from a typed-in figure. The chain, with its bond
wire, VDDP and M in place, gives its operating points at codes 0, 16 and
31, the admittances and swings of S1, A, B, DN, DP, VDDP, the outputs and
the gate and rail nets, each driven by a test current, and B's DC level
against a test current into B. The source network between the fixture's
source and the input network's end of the S1 strap (the board capacitor,
the pad and the input inductor with its substrate network) is copied into
the chain deck and gives the drive that S1 sees, and the strap's 0.2 ohm
and 15 pH are left to the admittance measured at S1. Each gain device is simulated as one finger at the
chain's node voltages: DC sweeps of its drain current fitted to fourth
order over 20 mV (the cascodes on a grid of gate, source and drain), its
terminal capacitances at the operating point and 10 mV either side, whose
slopes give the nonlinear charge, and a .noise of its drain current. Finger
counts are read from the schematic netlists, which LVS holds to the drawn
cells. Mismatch sigmas come from the kit's matching constants in its global
model file.

The model draws 200 mismatch samples of M2N, M2P, their replicas and the
replica's current copy, the cascodes and their bias strings, and the R1 and
R2 units (seed 1). Each draw moves the pair's currents, B's DC level
through the split between the halves, and the cascode gates, and the
devices are evaluated again at the moved levels. Each draw is trimmed with
the production search on the model's imbalance at 1 GHz (at the corner's
own supply and temperature, so the drift of a held code is left out), and
the lower IIP2 of the products at f2 - f1 and f1 + f2 for the tones at 900
and 1000 MHz is taken. The bench also runs the chain's own two-tone at code
16 without mismatch (the ``iip3`` bench's deck) and prints the model's
error there, held to 1 dB by the project's row ``model_iip2_code16``. The agreement with
the transistors and the IIP2 figures at each corner are given below, from
the sign-off run's ``model`` bench (``make model-report`` gives the same
figures).

=======  ==============  ==============  ==============  ==============  =============  ============  ============
Corner   Gain error 400  Gain error 915  NF error (max)  IIP2 code 16    Error code 16  IIP2 f2 - f1  IIP2 f1 + f2
=======  ==============  ==============  ==============  ==============  =============  ============  ============
tt       0.08 dB         0.06 dB         0.19 dB         +27.0 dBm       0.17 dB        +29.7 dBm     +24.9 dBm
ss_hot   0.07 dB         0.05 dB         0.22 dB         +23.1 dBm       0.29 dB        +22.4 dBm     +28.6 dBm
ss_cold  0.08 dB         0.06 dB         0.17 dB         +24.0 dBm       0.42 dB        +33.1 dBm     +22.3 dBm
ff_cold  0.08 dB         0.08 dB         0.15 dB         +21.1 dBm       0.11 dB        +27.3 dBm     +20.5 dBm
=======  ==============  ==============  ==============  ==============  =============  ============  ============

The error at code 16 is the model less the chain's own two-tone, on the
lower of the two products, without mismatch (row ``model_iip2_code16``).
The IIP2 columns for f2 - f1 and f1 + f2 are the values that 190 of 200
draws meet. ``doc/model.rst`` adds the codes found and the IIP2 for tone
pairs of the target bands (403 and 433 MHz, 433 and 868 MHz, 868 and
915 MHz).

The transistors' two-tone at the trimmed code on five mismatch samples
(``make iip2-check``, report "misbal transistor IIP2 at the trimmed code")
reads +20.9 to +21.6 dBm at ff_cold, the worst corner of the IIP2 row, with
the product at f1 + f2 the lower in every sample, against the model's
+20.5 dBm met by 190 of 200 draws and +19.8 dBm at its least. At ss_hot the
same check reads +24.4 to +26.9 dBm against the model's +22.4 dBm (190 of
200) and +20.8 dBm (least), every sample above the model's figure. The
spread of the transistor samples comes mostly from B's DC level, which the
replicas' current split moves and which the model carries (Design failures,
section 2.6).

The planted fault ``tests/faults/follower_sink_half.patch`` turns off 20 of
the OUTN follower's 50 sink fingers, alike in its schematic and its drawn
side, so that LVS still matches and the extraction carries the slip. The
two followers then carry unequal second-order products, and the model's
IIP2 after trim (190 of 200 draws) falls to +22.5, +18.9, +18.2 and
+19.4 dBm at tt, ss_hot, ss_cold and ff_cold (the fault's ``model`` run in
the sign-off run of section 4) against the +20 dBm of the binding row
``iip2``, which fails at three corners. The fault
``tests/faults/g1_bypass_scale.patch`` enters the G1 bypass at a tenth of
its side in both views of the input network, and the output common mode
at 1 GHz rises to -22.0 to -18.9 dB against -25 dB (row
``output_common_mode``).

9. Layout
=========

Every leaf cell but the input inductor is drawn, each by its own
klayout.db script under ``layout/`` (``make layout``), from the steps that
``layout/shapes.py`` shares: rows of fingers with gate bars and dummy ties,
tap rings, via stacks, resistor units and MIM units. Each script draws the
matching that its cell needs, as the table below gives.

============  =============================================================================
Cell          Drawn as
============  =============================================================================
misbal_core   M1 among M2N's fingers in a common-centroid row with dummies, M2P with its
              replica's fingers, the cascodes beside their devices, R1 and R2 units
              common-centroid, the 31 DAC units and a dummy in a common-centroid array
misbal_input  the CG sink in one row over its degeneration, 13 MIM units in three rows,
              with S1's port, the sink and every CcN and CcP unit along the top edge that
              faces M1's source in the core
misbal_bias   every PMOS mirror unit from PB in one common-centroid array with dummies,
              the M2N replica interdigitated with its copy, the M2P replica
              common-centroid, the cascode strings beside their replicas, six MIM
              bypass units over the blocks
misbal_hold   M's and VDDP's MOS capacitance as arrays of 10 um fingers with taps, VDDP
              along the whole west edge on met5 over VSS on met4, the hold follower
              interdigitated with its sink, VDDP's feed as a wide poly resistor
misbal_buf    the two sides mirror images about one axis, each follower interdigitated
              with its sink, the coupling capacitors and gate resistors matched across it
============  =============================================================================

Each cell passes ``signoff run signoff/CELL.toml``: DRC in KLayout's deck
and in Magic, LVS in netgen, extraction with capacitance only, and the
locked row of its limits file (S11 for the input network, the chain's gain
for the others) at the four corners on the chain with that cell extracted.
The areas and wiring capacitances below come from those runs
(``CELL.area_um2`` and ``CELL.wiring_fF``) in ``make test``.

============  =================  ===========  ===========
Cell          Size (um)          Area (um2)   Wiring (fF)
============  =================  ===========  ===========
misbal_core   94.0 x 76.9        7,230        1,108
misbal_input  173.8 x 98.2       17,072       1,420
misbal_bias   80.1 x 203.8       16,323       2,453
misbal_hold   502.2 x 333.0      167,224      24,450
misbal_buf    104.3 x 63.3       6,602        655
Sum                              214,451
============  =================  ===========  ===========

The drawn cells come to 0.214 mm2 against the plan's 0.25 mm2 for the whole
macro. The hold cell's MOS gates alone take 0.132 mm2. The input inductor
is not drawn, and the kit gives only its subcircuit. Its footprint is
estimated at about 0.05 mm2: a square spiral of five turns of 5 um trace at
5 um spacing around a 125 um opening measures about 215 um a side and
gives about 7 nH by the modified Wheeler formula ("Simple Accurate
Expressions for Planar Spiral Inductances", section II), near the model's
5.8 nH. With the 100 pF of supply decoupling (about 0.012 mm2 of MOS gate,
not drawn yet) and the straps between cells, the macro is estimated at
about 0.28 mm2, over the plan's budget. The figure is an estimate until
the macro is assembled.

The chain's benches simulate each drawn cell from Magic's netlist with its
parallel fingers merged into one instance with m and mult (``make
reduced``, ``misbal/reduce.py``). The hold cell's two capacitors alone come
to 4,800 fingers, which made every bench eight or more times slower. The
kit scales each instance's mismatch by 1/sqrt(mult), so a merged instance
draws the same spread of its whole current as its fingers apart.

Until the macro is assembled, the top schematic carries lumped estimates of
the straps between cells, for a floorplan with the input network below the
core (S1 facing the core's S1 trunk) and the hold cell above it, turned so
that its VDDP edge lies against the core's top edge over the M2P block.

=========================  ===========  ==========  ==============================================
Strap                      Resistance   Inductance  Geometry
=========================  ===========  ==========  ==============================================
VDDP, hold to core         0.07 ohm     5 pH        15 um of met4 and met5, 10 um wide, over VSS
VSS return of the hold     0.07 ohm     in VDDP's   the same, on met4
M, hold to core            1.5 ohm      60 pH       60 um of met3, 2 um wide
S1, input network to core  0.2 ohm      15 pH       15 um of met3 and met4, 4 um wide
=========================  ===========  ==========  ==============================================

Capacitance-only extraction also leaves out the resistance inside the
cells. With the core's wiring resistance extracted (about 13,000
resistors, ``iip3`` bench, the other cells from their schematics) the
transistor IIP2 at code 16 falls below the specification's
+20 dBm at ss_hot (+13.2 dBm), so the IIP2 row is met on capacitance-only
extraction alone (design review, section 5, finding L1). It stands as an
open item.

``doc/plots/drawn_cells.png`` shows the five drawn cells side by side
(``make layout-plot``).

10. Open items
==============

``signoff/pending`` lists every row not met and every part not built, with
its reason and best figure. These are the project's row for the transistor
IIP2 at code 16 (+21.3 dBm at ff_cold against +26 dBm), the crossing at
ss and ff, 85 C with resistors low, where the noise figure at code 16 is
over the specification's 5 dB at every supply from 1.62 to 1.98 V with
every drawn cell extracted (5.15 and 5.09 dB at 1.62 V, and 4.97 and
4.94 dB there on the schematic, against the 4.8 dB that the plan budgets),
the core's wiring resistance, which the capacitance-only sign-off leaves
out and with which the transistor IIP2 at code 16 falls to +13.2 dBm at
ss_hot, below the specification's +20 dBm, and the macro's assembly with
the inductor, the straps, its LEF and its area. The attempts made on each
row are recorded in Design failures.
