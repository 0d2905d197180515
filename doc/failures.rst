.. ---------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
misbal design failures
======================

Each entry is a failure seen in simulation or layout, with its cause and
the fix now in the design. Every figure before a fix comes from an ngspice
45 run of the schematic at the corner named, made with ``signoff sim`` on
working copies of the netlists while the failure stood. Those runs are not
kept, because the netlists they ran have since changed. Figures after a
fix come from ``signoff run signoff/misbal.toml`` on the current netlists
with the drawn core extracted, unless the entry names another run.

1. Circuit
==========

1.1 S11 of -8.9 dB from M2's Miller capacitance
-----------------------------------------------

The first cut (M2 without cascode, 600 um at L = 0.3 um) gave S11 of
-8.9 dB at 1 GHz at tt. The input carried 2.5 pF, of which about 1.3 pF
came through Cc from M2's gate with its Miller capacitance (CS gain of
about 5.5). A cascode on M2 removed the Miller part.

1.2 Input still at 2.0 pF with the cascode
------------------------------------------

With the cascode in place S11 was -10.5 dB at tt, because M2's gate at
L = 0.3 um alone presents about 1.3 pF. M1 and M2 were moved to
L = 0.18 um with M2 at 100 fingers of 5 um and M1 at 18 (equal current
density), which gives -12.3 dB at tt. M2's flicker noise stays under 1 %
of F at 300 MHz at this length.

1.3 DAC switches starved on a high node
---------------------------------------

Stacking the cascode's replica on M2's replica, with the DAC feeding the
top of the stack (1.3 V), left the NMOS DAC switches with 0.5 V of gate
drive, so no DAC current flowed and I2 fell from 7.2 mA to 3.9 mA at tt.
The stack also left the DAC PMOS no headroom at ss_cold. The stack was
dropped.

1.4 Balance drift of 0.6 dB at ss_cold at the held code
-------------------------------------------------------

With the code searched at 1.8 V and 27 C and held, every ss_cold sample
drifted by 0.4 to 0.8 dB, against 0.06 dB at ss_hot. The operating point at
ss_cold showed the cause. The NMOS DAC switches, with 1.62 V on the gate and
D2 at 0.75 V, ran nearly off, so the unit PMOS cells sat at 84 mV and gave
30 % too little current. The DAC now uses PMOS switches driven by inverters
from the pins. The M2 replica also ran as a plain diode at Vds = Vgs while
M2 ran at 0.5 V under its cascode, which leaves the ratio to the DIBL of two
Vds. It now sits under two fingers of the cascode and runs at M2's own Vds.
Both changes were made together, so their shares of the drift were not
separated. After them the worst ss_cold sample reads 0.21 dB in the last
``signoff run signoff/misbal.toml``.

1.5 Width-dependent corner shift in the PDK
-------------------------------------------

The PDK scales each device's corner Vth shift with the instance width, not
the finger width. A 2-finger replica of a 100-finger device therefore
differs by about 2 % in current at ss_cold. Every ratioed device is now m
units of one finger (with ``mult`` set for the mismatch scaling).

1.6 G1 source in triode at ss_cold
----------------------------------

With RFR at 0.6 V, G1 stood at 1.43 V at ss_cold, which left the PMOS that
feeds the M1 replica 0.19 V against a Vdsat of 0.15 V and 65 uA of its
72 uA. RFR is now 0.55 V (7.6 kohm), which gives 0.24 V of headroom
(row ``g1_headroom``).

1.7 Phase error of 3.5 degrees
------------------------------

With R2 at 52 ohm against R1 at 275 ohm, node A's pole lies lower than
B's, and OUTP lagged by 3.5 degrees at 1 GHz at tt. A MIM at B (0.24 pF
with R2 now at 48 ohm) makes R2 C(B) equal R1 C(A), which leaves
0.02 degrees at tt.

1.8 IIP2 of +5.3 to +7.4 dBm with one NMOS M2
----------------------------------------------

The first cut used one cascoded NMOS as M2, and its transistor IIP2 at
code 16 read +5.3 to +7.4 dBm over the corners (``iip3`` bench). M2's
square-law term reached B alone, and the cascode that fixed S11 (1.1) also
removed the gm-gds cross term that was meant to offset it. M2 is now a
complementary pair (M2N and M2P) sharing one current, whose square-law
terms subtract at B. On the first cut of the pair (30 and 120 fingers at
4.4 mA) the product at f2 - f1 fell by 25 dB, to -75 dBm at the outputs.

1.9 IIP2 at f1 + f2 held near +16 dBm by M1
-------------------------------------------

With the pair in place the lower product is the one at f1 + f2 (1.9 GHz),
at about +15 to +20 dBm against the +26 dBm of row ``iip2_code16``. Both
outputs carry it in phase, 2 to 3 dB apart, and it comes from M1. For a
distortion current of M1 the differential residue is the common-source
share times j omega Cin RS. At 1.9 GHz with 1.3 to 1.5 pF at RFIN that
factor is 0.8 to 0.9, so M1's product is hardly cancelled there, while at
f2 - f1 it is cancelled by about 25 dB. Three attempts were recorded, each
at tt with the code held at 16:

- M2P at 80, 120, 160, 200 and 240 fingers with M2N at a quarter of that.
  The product at f2 - f1 is least near 160 fingers, while the one at
  f1 + f2 moves only with the input capacitance. Best +19.4 dBm.
- M1 at higher current density (12 and 8 fingers at 1.8 mA) to lower its
  second-order coefficient. The product at f1 + f2 fell by 2 dB while
  S11 rose above -10.3 dB. Not kept.
- M1 under a cascode, which removes its output conductance. M1's product
  at A rose by 2 dB, because its drain terms had partly offset its gate
  term. Not kept (see also 1.12).

Lower input capacitance is the remaining lever, and S11 already holds it
near its floor. The kit's series inductor between the pad and the devices
later lifted the product at f1 + f2 at tt and ss_hot (section 1.18).

1.10 S11 of -10.3 dB at ss_hot
------------------------------

The first pair (30 and 120 fingers) put 1.55 pF on RFIN, and M1's input
conductance fell to 14.7 mS at ss_hot, which gave S11 of -10.33 dB on the
schematic. The pair was cut to 26 and 104 fingers at 5.0 mA, and the CG
current raised from 1.3 to 1.5 mA (21 units of the 4 uA bias unit in both
the M1 replica and the sink reference). S11 at ss_hot is now -10.8 dB
with the core extracted, inside the limit. The worst-corner budget of
-11 dB was missed after three recorded attempts: the pair at 30 and 120
fingers (-10.33 dB, schematic), the pair at 24 and 96 fingers with the
higher CG current (-11.45 dB on the schematic, about -10.8 dB once the
core's wiring is extracted), and M1 under a cascode (-12.1 dB on the
schematic, not kept, see 1.12). The best figure kept is -10.79 dB, which
reads -10.67 dB since the ac bench's grid holds 1.0 GHz itself (section 2.7).

1.11 Trim that stops at code 16
-------------------------------

With M2N's Vds near 0.3 V, codes above 16 gave almost no more gain,
because M2N entered triode as its cascode's Vgs rose with the current
while VC stayed fixed. M2P ran out of Vsd in the same way (0.12 V at
first). VC now puts M2N near 0.45 V and VCP gives M2P about 0.45 V, and
the rows ``m2n_margin_code31`` and ``m2p_margin_code31`` keep both. The
gain still rises more slowly than the square root of the current, so the
DAC unit is 8 uA.

1.12 Held-code drift at ff_cold
-------------------------------

After a search at 1.8 V and 27 C, ff_cold samples drifted by 0.2 to
0.4 dB at -40 C and 1.98 V. The shortest run found the cause. At a fixed
code on the ff process, M1's and the pair's gm both rise by 15 % from
27 C to -40 C, yet the gain from RFIN to A rose by 8 % and to B by 11 %.
A is loaded by M1's own output resistance (about 2 kohm against R1's
275 ohm), which moves with temperature and with VDD, while B sees only
cascoded drains. With a cascode on M1 (gate at VDD) the ff_cold drift fell
from 0.27 dB to 0.03 dB. That cascode leaves M1 0.05 V above its Vdsat at
ss_hot, where the drift became 0.5 dB (18 fingers) or 0.27 dB
(36 fingers), so it was not kept. No cascode bias above VDD - 0.2 V fits
at ss_cold, where G1 already stands at 1.40 V. The ff_cold drift stays,
within the 0.5 dB limit. The worst-corner budget of 0.25 dB was missed
after three recorded attempts: the first pair (0.42 dB at ff_cold), the
cascode on M1 (fixed at ff_cold, lost at ss_hot), and the code range
recentred with R2 at 14 units and the pair at 26 and 104 fingers, which
moves ff_cold's codes from 21 to 30 down to 19 to 27. The best figure is
0.31 dB at ff_cold.

1.13 Output common mode of -24 dB at ss_hot
-------------------------------------------

With R2 at 13 units, code 16 left B 0.8 dB above A at ss_hot, and with
the padding at A the output common mode at code 16 rose to -24.1 dB
against -25 dB. R2 is now 14 units, which moves the codes found at tt to
13 to 16 and gives -29 dB at ss_hot.

1.14 Stack margin lost with low resistors at 85 C
-------------------------------------------------

``make crossed`` found that at ss and ff, 85 C and 1.62 V with resistors
low, M2N's and M2P's margins at code 31 fall to 0.011 to 0.026 V. Both
cascode biases are a fixed current through res_high_po, whose drop falls
with the resistor corner, while the devices' Vdsat rises with temperature.
The trim then turns back above code 28 and misses balance (0.84 dB and
0.51 dB after trim), and the lower core gain lets the followers' noise
raise NF to 5.16 and 5.04 dB. With the coupling capacitors of section
1.17 the run reads 0.85 and 0.45 dB after trim and 5.15 and 5.02 dB. A triode MOS in place of each bias resistor
(gate at VDD, or at VSS for the PMOS) was tried on the schematic. Its
resistance swung so far over the locked corners that M2N's cascode lost
its margin at ss_hot and M2N at ff_cold, so it was not kept.

VC and VCP now come from strings of cascode fingers in series, fed from
the replica sum, so both follow the pair's Vdsat over process,
temperature and code. The sizing was stepped on an operating-point deck of
the schematic at six corners and codes 0, 16 and 31 (made outside the
project's commands and not kept):

- Four NMOS fingers (a quarter of the W/L) and two PMOS fingers left M2N
  0.039 to 0.043 V of margin at ss_hot and at ss, 85 C, 1.62 V with
  resistors low, because a quarter of the W/L puts M2N at about its own
  overdrive less the cascode's body effect.
- Eight and two fingers left 0.077 V on M2NC at ss_hot and 0.073 V on M2P
  at ss_cold, both at code 31.
- Six and three fingers left 0.077 V on M2PC at the crossed hot corner.
- Six and two and a half fingers held every margin at 0.093 V or more at
  all six corners, but M2N's lower Vds moved the pair's balance, and the
  transistor IIP2 at f2 - f1 at code 16 fell from +19.1 to +16.1 dBm at
  ss_hot and from +26.8 to +23.6 dBm at tt (iip3 bench, core extracted).
- Seven and eight NMOS fingers gave +18.0 and +19.0 dBm there. Eight NMOS
  and two and a half PMOS fingers were kept.

``make crossed`` with these strings reads every stack margin at 0.081 V or
more at ss and ff, 85 C, 1.62 V with resistors low, and the balance after
trim at 0.14 and 0.21 dB (document "misbal at crossed corners", made by
``make crossed`` with the final netlist). The noise figure there stays above 5 dB, because the
lower core gain with low resistors lets the followers' noise through, and
the case stays in ``signoff/pending`` with that figure.

1.15 Trim that stopped on the wrong code near the top
-----------------------------------------------------

``make mismatch`` at ff_cold (100 samples, drawn core extracted) read
0.5036 dB after trim on sample 31, against 0.5 dB. On the ff process at
27 C and 1.8 V the gain stops rising above code 28, because M2N's Vds
falls toward its Vdsat as the cascode's Vgs grows with the current under a
fixed VC. The approximation kept every bit and ended on 31, and the
neighbour check chose 30 (+0.044 dB), although 28 had read +0.024 dB on
the way. At -40 C and 1.98 V the gain still rises with the code, so the
held code 30 overshot to -0.50 dB. The search now keeps the least
imbalance of every code it measured, at no extra measurement. The
compression itself stays, because a cascode bias that follows the code
does not fit the stack at 1.62 V (section 1.14).

1.16 Model IIP2 of +16 to +19 dBm after trim
--------------------------------------------

With CcN at 4 pF and CcP at 14 pF the error model read the IIP2 after trim
(190 of 200 draws) at +15.9 dBm at tt, +16.6 at ss_hot, +18.8 at ss_cold
and +16.2 at ff_cold, against the specification's +20 dBm. The product at
f1 + f2 is the lower at every corner, and M1 makes it, as on the
transistors (section 1.9). The product at f2 - f1 read +22.9 dBm at tt but
+19.2 dBm at ss_hot, where the model's breakdown shows M2P's product about
3 dB above M2N's and M1's cancelled only to about +23 dBm. Attempts,
besides the three of section 1.9:

- The cascode gates VC and VCP move by 12 % and 24 % of RFIN, because each
  has 2 pF against the cascodes' gate capacitance. Both bypasses at five
  times that (model, tt and ss_hot): IIP2 +16.1 and +16.8 dBm, and at
  f2 - f1 +23.0 and +19.2 dBm. No gain, not kept.
- M2P's current a third above M2N's (its replica at 3 fingers instead of
  4, model, tt): the product at f2 - f1 rose to +27.1 dBm, but the 1.4 mA
  difference would have to pass R2 into the hold follower, whose sink
  carries 1 mA. Not kept.
- The CG sink as a res_high_po of RFR/18 instead of the degenerated NMOS
  (transistors, schematic, code 16, four corners). Cin fell from 1.44 to
  1.31 pF and S11 improved by 1.5 to 1.8 dB, but the resistor's own
  conductance enters M1's residue, so the product at f2 - f1 fell by 1.6
  to 2.6 dB and the lower IIP2 moved by -1.2 to +1.8 dB. Not kept.
- M1 at a higher current density through its bias (25 and 27 units of
  4 uA in its replica instead of 21, sink degeneration 130 ohm, R2 at 13
  units to recentre the trim; transistors, schematic). The transistor IIP2
  at code 16 rose by 2.7 to 5.5 dB (+20.4 dBm at ss_hot with 25 units,
  +22.2 dBm with 27), the best lever found. But M1's output conductance
  grows with its current, and the held-code drift at ff_cold grew with it:
  on 20 samples at ff_cold the imbalance after trim reached 0.53 dB with
  25 units (0.41 dB with 27 units, where the trim also ran out of codes at
  28 to 31), against the 0.5 dB limit. Not kept, because it trades a met
  binding row for a gain on one that stays missed.
- The drive shared differently between the halves (section 1.17): the
  best figure kept, +16.6 dBm at tt and ff_cold.

The row ``iip2`` stays in ``signoff/pending`` with its best figure.

1.17 Pair product at f2 - f1 below +20 dBm at ss_hot
----------------------------------------------------

With CcN at 4 pF and CcP at 14 pF, the model's IIP2 at f2 - f1 alone (row
``iip2_difference``) read +19.2 dBm at ss_hot, because M2P's product
outgrows M2N's there. The coupling capacitors set each half's drive, and a
half's product goes as the square of its drive while its gain goes as the
drive, so a smaller share for M2P moves the residue toward balance at
ss_hot. Model runs at the four corners over CcN and CcP of 4 to 12 pF and 8
to 14 pF gave the most at CcN 10 pF and CcP 8 pF: +20.6 dBm at ss_hot,
+24.9 at tt, and the lower IIP2 up by 0.5 to 1.2 dB at every corner. On the
transistors with the core extracted every row still holds, the transistor
IIP2 at code 16 rose by 0.1 to 0.7 dB, and the codes found at ff_cold fell
from 19 to 27 to 18 to 25. The total MIM is unchanged at 18 pF.

1.18 M1's product at f1 + f2 and the input inductor
---------------------------------------------------

Section 5.1 of the plan showed that no padding, gate drive or trim can
restore the cancellation of M1's product that the capacitance at RFIN
removes, and that only a series inductance between the pad and the devices
can. Half of the kit's ind_05_125 (end to centre tap, 2.9 nH and 1.8 ohm,
with its substrate network) now sits in ``misbal_input`` between RFIN and
the devices' node S1. The end-to-end ind_03_90 (1.5 nH) had given +19.7 dBm
at f1 + f2 at ss_hot against +27.5 dBm for the half of ind_05_125, on the
landed design with the inductor in a copy of the fixture (plan, section
5.1). On the final design, half of ind_05_220 (4.96 nH) in its place
overshoots, and the product at f1 + f2 falls from +28.4 to +18.8 dBm at tt
and from +21.4 to +15.7 dBm at ff_cold (iip3 deck at the four corners,
core extracted, on a scratch copy made outside the project's commands).
On the chain (iip3 and ac benches, core extracted, code 16) the
inductor took the product at f1 + f2 from +18.8 to +26.3 dBm at tt and from
+16.7 to +27.4 dBm at ss_hot, and S11 from -11.8 to -22.5 dB at tt and from
-10.7 to -17.5 dB at ss_hot. NF rose by 0.13 dB at tt (noise bench, 4.02 dB).

At the cold corners the same inductor moved the product at f1 + f2 only
from +20.0 to +20.4 dBm (ss_cold) and from +19.1 to +20.9 dBm (ff_cold).
There M1's conductance (gm1 + gmb1 of 22.9 and 24.5 mS, against 18.1 mS at
ss_hot, operating point of the chain) stands well above the 16.6 mS that
the source network presents at S1 at 1.9 GHz, so M1's product reaches B
1.4 to 1.5 times as large as A (phasors of the two-tone at A and B), and
M1's second-order coefficient is largest cold. Section 1.19 lists what
was tried against it.

1.19 IIP2 at code 16 below +26 dBm with the inductor in
-------------------------------------------------------

With the inductor in, the transistor IIP2 at code 16 read +26.3 dBm at tt,
+19.1 dBm at ss_hot (the product at f2 - f1), +20.4 dBm at ss_cold and
+20.9 dBm at ff_cold (the product at f1 + f2), against the +26 dBm of row
``iip2_code16``. At ss_hot A carries M1's product at f2 - f1 at 0.75 mV and
B only 0.44 mV, because M1's own share at B is short (gm1 + gmb1 below
the 20 mS source) and the pair's own product opposes it there. The cold
corners and ss_hot want the pair's balance, B's level and M1's conductance
moved in opposite directions. Every attempt below ran the iip3 bench's deck
with the core extracted at code 16 at the four corners, on scratch copies
of the netlists made outside the project's commands and not kept, and
reads (f2 - f1 / f1 + f2) in dBm.

- Padding at M2N's cascode node DN (0.3, 0.6 and 1.0 pF), to match the
  two cascode nodes' time constants at 1.9 GHz: f1 + f2 at ss_cold
  +21.4, +21.8 and +21.4, but at tt +25.7, +24.5 and +22.8 and at ff_cold
  +20.7, +20.4 and +19.9. Not kept.
- The drive split CcN to CcP from 8 and 10 pF to 16 and 2 pF. Each half's
  divider stays near unity until its capacitor nears ten times the gate's,
  so the lever is weak until CcP falls to 2 to 4 pF. At 14 and 4 pF ss_hot
  read +20.5 / +30.8 but ss_cold +34.4 / +19.7, and at 16 and 2 pF ss_hot
  +22.9 / +42.4 but ss_cold +27.9 / +18.8. Not kept.
- B's level moved through the hold follower's gate (+30 and +60 mV at
  ss_hot, -30 and -60 mV cold). ss_hot gained 0.9 and 1.9 dB at f2 - f1,
  ss_cold 0.7 and 1.4 dB and ff_cold 0.2 and 0.5 dB at f1 + f2, each in
  the opposite direction, so one fixed level does not serve both ends.
  Not kept.
- M1 in 14 and 16 fingers at the same current (higher density, lower
  gm1): ff_cold +26.6 / +20.6 and ss_hot +21.5 / +33.4 with 14 fingers,
  no better, and G1's headroom fell to 0.19 V at ss_hot. Not kept.
- M1's current set for gm1 + gmb1 near 20 mS at each corner (a diagnostic,
  not a design): ss_hot rose to +26.0 / +29.8 with 23 % more current, but
  ss_cold fell to +28.6 / +17.4 with 17 % less, so M1's density, not its
  match, sets the product.
- M1 at 96 uA a finger (24 units of the bias unit in its replica and the
  sink reference, RFR at 5.7 kohm) instead of 84 uA: ss_hot +22.1 /
  +34.1, ss_cold +39.3 / +21.7, ff_cold +26.8 / +20.4, tt +32.5 / +26.6
  (``signoff sim`` iip3). The imbalance after trim at ff_cold stayed at
  0.18 dB on 20 samples, because the tracking cascode biases of section
  1.14 removed the drift that had stopped the same change in section 1.16.
  ``make crossed`` then found the sink at 0.030 V of margin at ss, 85 C,
  1.62 V with resistors low.
- The drive split moved to CcN 6 pF and CcP 12 pF on that design: ss_hot
  +20.8 / +40.8, ss_cold +35.8 / +23.3, ff_cold +29.4 / +21.7, tt +29.3 /
  +29.3, so the lowest figure rose from +20.4 to +20.8 dBm.
- M1 at 108 uA a finger (27 units, RFR 5.1 kohm) over 130 ohm of sink
  degeneration instead of 173 ohm: ss_hot +24.1 / +31.2, ss_cold +40.9 /
  +23.9, ff_cold +28.5 / +22.7, tt +33.0 / +30.9. The higher gm1 left A
  1.05 dB above B at code 16 at ff_cold, which row ``output_common_mode``
  reads as -24.4 dB against -25 dB, and the trim found codes 25 to 29
  there. R2 went from 14 to 13 units (85 ohm) to bring code 16 back near
  balance, which gives -31.0 dB at ff_cold and codes 16 to 24 in the
  model, at the cost of the product at f1 + f2 at the cold corners, which
  rises with B's share. With the lower degeneration the sink keeps
  0.040 V of margin at ss, 85 C, 1.62 V with resistors low (``make
  crossed``), against the project's 0.05 V, which stays in
  ``signoff/pending`` as a crossed-corner finding.

The design keeps the last two steps. The transistor IIP2 at code 16 reads
+28.4 dBm at tt, +23.2 at ss_hot (f2 - f1), +22.7 at ss_cold and +21.4 at
ff_cold (f1 + f2) (``model`` bench's two-tone, core extracted), so row
``iip2_code16`` stays in ``signoff/pending``. A bias of M1 that holds
gm1 + gmb1 near the source's admittance over temperature, or a pair
whose balance does not drift with temperature, is the next lever.

1.20 B's level under mismatch, and the hold follower cut off
------------------------------------------------------------

The replicas' split current moves B's DC level (section 2.6), with a sigma
of about 28 mV when xm2rc was one finger and xm2pr four. At ss_cold the hold
follower at M idles at 0.69 mA, and a split of more than that, M2P above
M2N, cuts it off: with xm2pr's |Vth| raised by 27.6 mV (about 3 sigma of
the split then) the follower carried 8 nA, B rose by 0.38 V and the IIP2
at code 16 fell to +8.1 / +1.2 dBm (f2 - f1 / f1 + f2, ss_cold, core
extracted, offset deck made outside the project's commands). The copy
xm2rc and the M2P replica xm2pr now run at four times the replica sum in
four and sixteen fingers, which halves the split's sigma for about 0.6 mA
more at code 16.

1.21 Noise at the low-resistor hot crossing
-------------------------------------------

``make crossed`` read NF at 5.24 dB at ss, 85 C, 1.62 V with resistors
low (ss_rc_low) and 5.16 dB at the same crossing on the ff process
(ff_hot_low), against the specification's 5 dB and the plan's 4.8 dB
budget there, and the CG sink's margin at 0.040 V at ss_rc_low against
0.05 V. With resistors low R1 falls, so the gain ahead of the followers
falls, and the noise of the followers, R1 and the sinks weighs more. The
followers were also starved. xpgf, which feeds the follower replica,
had 0.134 V of Vsd against a Vdsat of 0.196 V at 1.62 V and 85 C, and the
followers carried 1.59 mA instead of 2 mA (0.063 V and 1.11 mA at
ss_cold), because VGF stood at VNF plus a follower's Vgs.

Every figure below comes from ``signoff sim`` on working copies of the
netlists, with the crossing (noise and tran benches) on the schematic and
the locked corners on the drawn core extracted unless the entry says
schematic. The IIP2 figures are the transistors' at code 16 from the iip3
bench, core extracted, unless marked as the model's. The base for the
IIP2 comparisons is the product at f1 + f2 at ff_cold (+21.38 dBm) and
ss_cold (+22.74 dBm) and the one at f2 - f1 at ss_hot (+23.21 dBm).
Attempts are listed in the order made.

- The CG sink and its reference from 12 to 14.4 um (nf = 2), as the plan
  proposed. The sink's margin rose to 0.054 V at ss_rc_low (0.094 V at
  ss_hot) and NF rose by 0.04 dB everywhere (5.28 and 5.20 dB at the
  crossing, 4.73 dB at ss_hot, 3.32 dB at ss_cold). The product at
  f1 + f2 rose by 0.1 dB at the cold corners and the one at f2 - f1 at
  ss_hot fell by 0.2 dB, and the model's IIP2 followed (+20.81 dBm at
  ff_cold). Widths of 13.8, 15 and 16.8 um gave 0.051, 0.057 and 0.064 V.
  Kept at 14.4 um.
- Followers and their sinks at 75 fingers (3 mA), replicas unchanged. NF
  5.15 and 5.10 dB at the crossing, 4.67 dB at ss_hot, but the gain fell
  by 0.35 dB with the added capacitance and the power at tt rose to
  25.7 mW. Followers of 35, 65 and 83 fingers, or of L = 0.18 and 0.25 um,
  at the same current did no better than 50 fingers (within 0.01 dB).
  Not kept.
- Low-threshold sinks and replica (nfet_01v8_lvt). VNF fell by 0.09 V,
  xpgf left triode at ss_rc_low and NF fell to 5.17 dB at both crossings,
  but the cold corners' follower current rose with it and the product at
  f1 + f2 at ss_cold fell by 0.77 dB. Not kept.
- Degenerated sinks with the replica degenerated the same way. With
  low-threshold sinks over 39 ohm, NF read 5.04 and 5.01 dB (4.55 dB at
  ss_hot, 3.17 dB at ss_cold). Over 97 ohm the drop put xpgf back in
  triode (1.39 mA at ss_rc_low) and NF read 5.07 and 4.97 dB, with the
  output level at 0.89 V at tt. With the follower replica spread over
  three fingers (5.01 dB at both crossings) the model's IIP2 at ss_cold
  fell from +21.08 to +20.57 dBm. Not kept.
- The followers' current against IIP2, on the 14.4 um sink without
  degeneration: xpgf at 8, 10 and 12 units gave the product at f1 + f2 at
  ff_cold at +21.93, +21.47 and +21.22 dBm, with NF at ss_rc_low of 5.38,
  5.28 and 5.22 dB. The cold corners' product falls as the followers'
  current rises, so the follower current is limited by the IIP2 row at
  ff_cold, where it has 0.7 dB.
- More current with degeneration (low-threshold sinks over 39 ohm, replica
  over eight fingers): 3 mA a follower gave 4.88 and 4.87 dB (schematic)
  with the product at f1 + f2 at ff_cold 0.4 dB down (schematic), and
  4 mA over 19.5 ohm gave 4.83 and 4.82 dB for about 7 mW more, which by
  estimate takes the power at code 31 past 35 mW. Not kept.
- The R1 lever, as one longer resistor unit for R1 and R2 so that their
  ratio and code 16 stay put (l = 9.355 and 9.84 um, R1 of 302 and
  316 ohm, layout redrawn), with degenerated sinks. NF fell to 4.84 and
  4.78 dB (+10 %, xpgf 15 units) and 4.79 and 4.73 dB (+15 %). With
  xpgf at 10 units the product at f1 + f2 at ss_cold fell from +22.93 to
  +21.27 and +20.46 dBm and at ss_hot from +34.0 to +27.1 and +23.8 dBm.
  The model's IIP2 at ss_cold sits about 1.7 dB below the transistors'
  code-16 figure, so both steps would fail the IIP2 row there. At +20 %
  (schematic) M1 kept only 0.151 V of Vds over Vdsat at ss_hot. Not kept.
- The CG sink at 162.5 ohm (six strings of five units) and 20 or 24 um:
  the margin fell to 0.003 and 0.012 V and NF rose. Not kept.
- The CG sink at L = 0.2 to 0.4 um and W/L of 24 to 30 (28.8 now), on
  the design below. NF fell to 4.81 to 4.92 dB at ss_rc_low and 4.78 to
  4.89 dB at ff_hot_low with 0.051 to 0.080 V of margin, because the
  smaller gate lets the degeneration work at 1 GHz (the sink's channel
  noise fell from 0.31 to 0.20 of F at L = 0.25 um). At L = 0.7 and 1 um
  NF rose to 5.23 and 5.78 dB. The product at f2 - f1 at ss_hot fell by
  0.2 to 1.1 dB. The plan holds the sink at L >= 0.5 um, so this is left
  for a review of the plan. Even at L = 0.25 um with xpgf at 12 units NF
  read 4.81 and 4.78 dB. Not kept.

The design keeps the 14.4 um sink and standard-threshold follower sinks
over 68 ohm (five units of 340 ohm in parallel on each side), with VNF's
replica over 3.4 kohm and xpgf at 11 units (44 uA, 2.2 mA a follower).
The follower replica spreads its current over 32 fingers, which puts VGF
0.09 to 0.16 V below VNF plus a follower's Vgs, so the degeneration's
drop does not starve xpgf further. The standard-threshold sinks keep the
cold corners' follower current near its old value, which holds the IIP2
row, while the degeneration cuts the sinks' noise to about a third.
Without the degeneration, at the same bias, NF reads 5.15 dB at both
crossings.

The breakdown at ss_rc_low at 0.915 GHz is given below before and after,
as excess noise factors in the groups of ``misbal.noise_report``, from the
noise bench at that corner on the schematic.

========================  =======  =======
Group                     Before   After
========================  =======  =======
M2 channel                0.624    0.622
CG sink and degeneration  0.529    0.561
followers and sinks       0.594    0.377
R1                        0.332    0.332
R2                        0.102    0.102
input inductor            0.082    0.082
other groups              0.044    0.045
F (NF)                    5.20 dB  4.94 dB
========================  =======  =======

The crossing reads 4.99 dB (ss_rc_low) and 4.95 dB (ff_hot_low) on the
schematic, which meets the specification's 5 dB but not the plan's
4.8 dB. With the drawn core extracted (the same noise bench without
``--schematic``) it reads 5.07 and 5.02 dB, against 5.34 and 5.24 dB
before, so the 5 dB row holds there on the schematic only. Of what is
left, the followers' own channel noise is 0.30 of F, and it falls only
with their transconductance. More current costs the product at f1 + f2
at ff_cold, the R1 lever costs it at ss_cold, and the shorter sink is
outside the plan. The figures of the design are given below from the
runs named (schematic at the crossing, core extracted at the locked
corners).

==========================  =========  ==========  ======  ======  =======  =======
Figure                      ss_rc_low  ff_hot_low  tt      ss_hot  ss_cold  ff_cold
==========================  =========  ==========  ======  ======  =======  =======
NF max (dB)                 4.99       4.95        4.00    4.52    3.18     3.45
sink margin (V)             0.054      0.069       0.124   0.094   0.145    0.134
G1 headroom (V)             0.343      0.407       0.462   0.205   0.206    0.743
output level (V)            0.737      0.737       0.817   0.761   0.778    0.838
gain, ac (dB)               16.23      16.22       17.69   18.20   18.76    16.73
S11 worst (dB)              -23.8      -23.8       -20.6   -19.5   -18.7    -18.5
IIP3 (dBm)                  +3.1       +4.1        +4.6    +0.6    +1.5     +7.2
model IIP2, 190 of 200      -          -           +25.41  +22.59  +21.15   +20.72
==========================  =========  ==========  ======  ======  =======  =======

NF, sink margin, G1 headroom and output level come from ``signoff sim``
noise and tran, gain and S11 from ac, IIP3 from iip3, all with ``--corner``
the four locked corners and, with ``--schematic``, the two crossings of
signoff/crossed/misbal_crossed.toml. The model's IIP2 comes from
``signoff sim signoff/misbal.toml model``, which read +20.71, +22.77,
+21.08 and +25.32 dBm at ff_cold, ss_hot, ss_cold and tt before. The
drop at ss_hot comes from the wider CG sink. Power at tt is 22.8 mW
(22.2 mW before) and 28.7 mW at code 31. The trim on four samples
(``signoff sim signoff/misbal.toml trim --samples 4``) reads 0.18 dB after
trim at ss_hot and at ff_cold, with phase errors of 1.1 and 0.8 degrees,
against 0.07 and 0.18 dB before. The draws differ from those before,
because the netlists' devices are no longer in the same order. The
benches of ``make crossed``, run by its ``signoff sim`` commands on the
same netlists, meet every row at the seven crossed corners that they met
before, and also NF at both crossings and the sink's margin at
ss_rc_low. The output level at ff_rc_high rose to 0.881 V against 0.9 V,
and S11 lost 0.2 to 0.6 dB at every crossed corner.

The planted half-width sink of ``tests/faults/follower_sink_half.patch``
now moves the model's IIP2 at f2 - f1 to +20.8 dBm at worst, which the
degeneration keeps above the +20 dBm of row ``iip2_difference``, so the
fault now fails row ``iip2`` (+19.6 dBm at ss_cold, ``signoff run
signoff/misbal.toml --only faults``). The model takes the follower sinks'
degeneration as it takes the CG sink's.

1.22 Bias loop left dead by a power-down
----------------------------------------

The tracking cascode bias is a loop with a zero-current state. xpvc, gated
from D2P, feeds the VC string, and VC gates the cascodes that carry the
replica currents into D2 and D2P. The power-down pulls VC to VSS, so that
M2N's cascode is off with the rest. Without a start-up path, raising EN
left VC at 0 V, D2 at VDD and D2P at VDDP, and the CS path stayed dead:
the enable bench read 12.7 mV at the output against 25.2 mV with EN held
high, an error of 5.92 dB after wake (``enable`` bench at tt on the
schematic, with the start-up device removed from a working copy of
``misbal_bias.spice``). A supply ramp of 100 us with EN high started the
same loop at tt (``startup`` bench, gain change 0.00002 dB), because the
loop is only stuck once VC has been pulled low.

An NMOS follower (xsu) from VDD, gated by D2, now drives VC while D2 sits
near VDD, which happens only when the replica cascodes carry no current.
In operation D2 sits about 0.4 V below VC (0.79 V against 1.24 V at tt,
operating point of the schematic) and the follower is off. With it the
gain after wake agrees with EN held high within 0.003 dB at every locked
corner (``enable`` bench in the sign-off run at commit ea0e3de, core
extracted).

1.23 Noise at the low-resistor hot crossing over 5 dB once drawn
----------------------------------------------------------------

With every drawn cell extracted the noise bench reads 5.15 dB at ss and
5.09 dB at ff, 85 C and 1.62 V with resistors low (``signoff sim`` of the
noise bench at those corners, commit 49332ab), against 5.07 and 5.02 dB
with only the core drawn, and over the specification's 5 dB. At the
locked corners the noise figure rose by 0.05 to 0.08 dB with the cells
drawn (4.52 to 4.60 dB at ss_hot). The schematic crossing itself reads 4.97
and 4.94 dB (``make crossed``). The attempts of section 1.21 stand, and
the case stays in ``signoff/pending``.

1.24 Noise at the low-resistor hot crossing at every supply
------------------------------------------------------------

The crossed corners hold 85 C with resistors low at 1.62 V alone, so no
earlier run met the higher supplies. With every drawn cell extracted at
code 16 the noise bench reads 5.05 and 5.01 dB at ss and 5.04 and
5.01 dB at ff, at 1.80 and 1.98 V (``signoff sim`` of the noise bench at
ss_rc_low and ff_hot_low with ``--at vdd=1.62,1.80,1.98``, commit
ca5af00), beside 5.15 and 5.09 dB at 1.62 V. The cause is that of
section 1.21, and the figure falls only slowly with supply. The search
finds codes 18 to 21 at ss and 19 to 22 at ff there (``make crossed``,
schematic). At 1.62 V with the cells extracted the noise figure reads
5.10 and 5.03 dB at codes 18 and 21 at ss and 5.01 and 4.94 dB at codes
19 and 22 at ff, so only the highest codes at ff bring it under 5 dB. No
fix yet, and the case stays in ``signoff/pending`` under the same key.

1.25 IIP2 lost to inductance in the VSS return
----------------------------------------------

Every bench ties VSS to the ground of the source and the load. With VSS
taken to the board's ground through 1 nH and 0.2 ohm like the supply,
and the pad and the mixer load on the die's VSS, the transistor IIP2 at
code 16 at ff_cold falls from +21.3 to +19.5 dBm at f1 + f2, and to
+20.5 dBm with 0.25 nH and 0.05 ohm (``iip3`` bench on a copy of the
fixture, schematic, commit ca5af00, a run outside the project's
commands). That is more than the 0.5 dB by which the IIP2 row clears its
limit there. The cause is the bond's impedance, which the macro's return
current crosses, so the die's VSS, under the pad, the loads and the
core, moves against the board's ground that the source stands on. Which
second-order path it adds to was not traced. Gain falls by 0.04 dB, the
noise figure rises by 0.10 dB, S11 rises by 1.0 dB to -18.9 dB and IIP3
rises by 0.3 dB. No circuit fix was made, because the ground return is
the user's. The datasheet lists VSS with no series impedance among the
operating conditions.

2. Benches
==========

2.1 Decoupling without a model bin
----------------------------------

The decoupling was first one NMOS of 6000 um in 600 fingers. Outside the
PDK's compatibility mode ngspice found no model bin for it. It is now ten
devices of 600 um.

2.2 Measures on .noise
----------------------

``meas`` is refused on a noise analysis, so the first noise bench printed
nothing. The noise bench now reduces the noise vectors with vector
functions and prints them with ``echo``.

2.3 Noise source at 317 K
-------------------------

The noise bench first held the source at 290 K with ``alter rsrc
temp=16.85``. A check on a lone 50 ohm resistor showed that ngspice 45
takes an instance ``temp`` of T as T + 300 K in the resistor's noise
(``temp=100`` gave 400 K), so the source sat at 317 K at every corner and
the noise figure read about 0.2 dB low (3.63 dB against 3.85 dB at tt).
The bench now reads the circuit temperature and sets ``dtemp`` so that the
source is at 290 K, which the same check confirms to 0.1 K at 85, 27 and
-40 C.

2.4 Trim bench at 30 minutes with the drawn core
------------------------------------------------

The extracted core is flat, with every finger a device (360 of them), and
one ngspice start of the chain took 6 s to load and 22 s to run a code.
With a start for every code, the trim rows alone would have taken about
30 minutes of CI. The trim bench now runs each supply and temperature in
one ngspice start in pipe mode, sets the code through the pin sources, and
takes 4 ns of settling and 4 cycles at 20 ps with KLU. Against the earlier
12 cycles at 5 ps, one sample's balance moved by 0.0005 dB and
0.0001 degrees. The whole ``signoff run signoff/misbal.toml`` took about
6.5 minutes on 8 cores then, and about 8 minutes with the model bench and
its fault (``.ci/run`` on a fresh clone, ``make test`` 487 s).

2.5 Model gain 2.8 dB above the transistors
-------------------------------------------

The first cut of the model took gm and gds from ngspice's operating-point
values of each device and treated the cascode gates as AC grounds. Its CS
path came out 15 % strong. The operating-point values are intrinsic, inside
the devices' series resistance, so the terminal values now come from the
DC sweeps. VC and VCP move by 12 % and 24 % of RFIN, and G1 by 3 %, so the
cascodes pass only 0.80 to 0.88 of their main device's current. The
model now takes the pair's whole transconductance at code 16 from B's
swing in the chain's RFIN run and shares it between the halves by each
cascode's equation with the measured gate swing. The gain error is now
0.14 dB at worst.

2.6 Model IIP2 above the transistors' at ss_hot
-----------------------------------------------

``make iip2-check`` read the transistors' IIP2 at the trimmed code on five
samples at ss_hot at +12.4 to +18.7 dBm (mean +15.5 dBm), against the
model's +17.3 dBm for 190 of 200 draws at the same corner. Without mismatch
at code 16 the model read +18.5 dBm against the transistors' +16.7 dBm.
Two causes were found, one in the model's fits and one in its draws.

The fits. A cubic fit on a symmetric window leaves its second-order terms
no better than a quadratic fit's, so fourth-order curvature leaked into
them. The followers' product is a small residue of large terms along their
swing, and it came out four times too large and of the wrong sign. M1's
gate, which follows RFIN by about 3 %, and the cascodes' own products were
also missing, and the pair's products reached B through the signal-path
share of each cascode rather than the transfer of a current injected at
DN or DP. The model now fits each sweep to fourth order over 20 mV on a
2.5 mV grid, sweeps M1's gate, solves the cascodes on a three-terminal
grid, and carries the pair's products to B through the measured DN and DP
transfers. The chain's own two-tone at code 16 is run by the ``model``
bench as a check, and row ``model_iip2_code16`` holds the model within
1 dB of it.

The draws. A search on the transistors (iip3 bench at code 16 on five
samples at ss_hot, core extracted, with scratch copies of the kit's models
in which one group of mismatch draws was kept at a time, made outside the
project's commands and not kept) found that the spread comes from the
pair's current split. The M2N replica's current copy xm2rc and the M2P
replica xm2pr set M2P's current against M2N's, the difference passes R2
into the hold follower at M, and B's DC level moves by about 4 mV per mV
of either Vth draw (a sigma of about 28 mV for B with one and four
fingers). A lower B leaves the NMOS cascode stack less headroom, and the
products that M2N and M2P should cancel at B part: on the nominal circuit
a 9.6 mV offset at xm2rc's gate gave +16.4 / +17.4 dBm (f2 - f1 / f1 + f2)
against +19.1 / +27.4 dBm, and the same split with B held +18.6 /
+26.5 dBm. Every other group of draws moved the figures by 1.1 dB or
less. The model turned each draw into gate offsets of M2N and M2P only,
so nothing moved B. It now takes B's shift from a DC test current swept
into B in the chain deck (150 ohm at ss_hot, 138 ohm at ss_cold, R2, the
hold follower and the stack together), moves the cascode gates with the
replicas, and re-solves the cascode nodes at the shifted level. Checked
against transistor decks with the same offsets at ss_hot, it reads
+16.9 / +22.4 dBm for the 9.6 mV offset against the transistors'
+16.6 / +23.7 dBm, and +15.3 / +19.1 dBm for 19.2 mV against +14.6 /
+18.4 dBm. The circuit answer is section 1.20.

2.7 Band edge missing from the ac bench's grid
----------------------------------------------

The ac bench swept 50 points a decade, which has no point at 1.0 GHz (980.6
and 1027.4 MHz). Gain and S11 are worst at the band's top edge, so the rows
read slightly optimistic: S11 at ss_hot -10.79 dB against -10.67 dB at
1.0 GHz itself (``make sweeps``). The bench now sweeps in 10 MHz steps from
0.1 GHz, which holds both band edges.

2.8 Third-order products read high through the coupling's settling
-------------------------------------------------------------------

The two-tone benches measured each tone with a plain window over 30 ns
after 10 ns of settling. The 1 nF board capacitor into the 100 ohm of the
source and input still settles then, and its slow tail leaked into the
products 80 dB below the tones: the IM3 slope against input power read
about 1.9 instead of 3 at low power (``make sweeps``), and IIP3 read 0.5 dB
low at -30 dBm. The tones and products are now read through a Hann window
over whole cycles of every frequency analysed.

2.9 Model IIP2 at f1 + f2 without nonlinear charge
--------------------------------------------------

The model took its second-order products from DC sweeps of drain current
alone, so at f1 + f2 it read +27.1 dBm against the transistors' +23.3 dBm
at ss_cold, and 1.5 dB off at tt (``model`` bench, core extracted, before
the last bias change). The kit's BSIM4 instance charges leave out the
overlap and junction charge, so the bench now reads each terminal's
capacitance at 100 MHz at the operating point and 10 mV either side of it
on every terminal that the chain moves, one finger of each device at the
chain's node voltages, and injects j omega Q2 at each terminal's net. Nets
outside the model's node equations (the gates, the cascode gates and the
rails) reach the outputs through the chain's measured response to a test
current there. The sinks' drain products were added as well. At code 16
the charges of the CG sink's drain, M2PC's drain at B, M2P's gate and M1's
drain carry most of the product at f1 + f2. With them the model's IIP2 at
code 16 lies within 1.2 dB of the chain's two-tone at every corner.

2.10 Start-up gain read 0.5 dB low with long steps
--------------------------------------------------

The startup bench ramps the supply before it reads the tone. A maximum step
of 20 ps over a 100 us ramp would take millions of steps, but a maximum
step of 1 ns with the tone left to the simulator's truncation-error
control read the gain 0.54 dB low (17.48 against 18.02 dB at tt on the
schematic, from the operating point). A pulse source on a node of its own
now places a time point every 10 ps from the tone's start, so the ramp
takes long steps and the tone is read as on a 20 ps grid (both transients
of the deck agree within 0.0001 dB at tt).

3. Layout
=========

Entries 3.1 to 3.7 were met while the core's script was first brought to a
clean DRC and LVS in ``signoff run signoff/misbal_core.toml``, and the
later ones while the input network, bias, hold and followers were drawn
and put into the chain.

3.1 VDD shorted to VSS at first extraction
------------------------------------------

The MIM's VSS met2 and A met4 were drawn from the left edge of the trunk
column, so they crossed other nets' wires. Every block exit is now drawn
through the trunk routine only.

3.2 DAC n-well floating
-----------------------

The met2 stub from the VDD strap did not reach the ring's via1. The stub
now starts at the ring.

3.3 Dummy gates floating
------------------------

The finger poly stopped 20 nm short of the tie pad. The finger poly now
runs into the pad.

3.4 Contact rule ct.4 at 580 places
-----------------------------------

The mcon column (0.36 um pitch) ran past the li stripe sized for the licon
column (0.34 um pitch). The li stripe now covers both columns.

3.5 Via rule via2.4_a at 4 places
---------------------------------

via2 cuts on the MIM's met3 tab lay outside the met2 beneath. They are now
placed only where the met2 lies.

3.6 Operating point lost on the extracted core
----------------------------------------------

With R2 at 13 units the resistor array had a spare dummy whose ends were
shorted together but tied to nothing, which made ngspice's matrix
singular, and every operating point fell back to a transient. The spare
dummy is tied to VSS.

3.7 DAC bits clustered
----------------------

The first point-symmetric assignment put bit 4 in two diagonal quadrants.
Slots are now taken in point-symmetric pairs, each farthest from the bit's
own units, with bit 0 and the dummy at the centre.

3.8 Latch-up rule LU.3 in the bias cell's base-current row
----------------------------------------------------------

Magic flagged 27 places in the middle of the row of W = 8 um base-current
units, more than 15 um from any n-tap. A tap line joined to the ring now
runs on each side of that row.

3.9 Margins unread once the bias and input cells were extracted
---------------------------------------------------------------

The ``tran`` bench read the Vdsat of the replicas and of the CG sink by
instance name, and extraction renumbers the devices of a drawn cell, so
every margin row gave no value. The bench now holds a copy of each device
at its device's nodes through ideal sources, which load nothing, and reads
the copy. On the schematic every figure agrees with the earlier reading to
five digits.

3.10 Implant gaps and via ends in the followers
-----------------------------------------------

Each follower island took its own nsdm box, which left 0.1 um gaps at 16
places (nsdm.1), and buses over the full 5 um follower height put via1
cuts past the ends of the wider sink's stripes (via.4a and via.5a at 64
places, 356 in Magic). One nsdm box now covers each row, and the buses keep
0.2 um from the row's edges.

3.11 Oversized polygon in the hold cell's plane
-----------------------------------------------

The met4 plane over the capacitor array was one polygon with about 1,300
holes, more than a GDS record holds. It is written in abutting 20 um bands,
with the same metal.

3.12 Slivers, long resistors and MIM spacing in the input network
-----------------------------------------------------------------

Straps 5.7 um wide from the degeneration units left 0.08 um slivers
(met1.3a and met2.3a in Magic) and are now 1.5 um wide. The 42 um sink
gate filter did not fit a row of the MIM array and is drawn as two series
units of 21 um, which adds about 0.5 kohm (3 %) to the filter. A 0.69 um
unit has no room for the two head slots of ``draw_resistor``, so
``draw_narrow_resistor`` gives it one, and a lone narrow unit needs 0.3 um
of rpm on each side (rpm.1a). Bottom plates of different nets keep 1.2 um
of met3 between them (capm.2b and Magic's 1.34 um rule).

3.13 Benches slowed by the extracted fingers
--------------------------------------------

Magic writes every finger as its own instance, and the hold cell's two MOS
capacitors came to 4,800 of them. A trial of the ``tran`` bench at tt with
them as separate instances had not finished after five minutes of ngspice
time, against 37 s without them, and ``signoff sim`` of the ``ac`` bench at
tt went from 8 to 122 s. Fingers of one
size on the same four nets are exactly parallel, so ``make reduced`` writes
each drawn cell's extraction with them merged into one instance with m and
mult (``misbal/reduce.py``), and ``signoff/misbal.toml`` simulates those
netlists. The kit scales each instance's mismatch by 1/sqrt(mult), so a
merged instance draws the same spread of its whole current.

3.14 Planted faults no longer reaching the chain
------------------------------------------------

The G1 bypass and follower-sink faults patched schematics of cells that
the chain now simulates from their extraction, so the chain was unchanged
and neither row could fail. Each fault now patches both views of its cell
alike, so that LVS still matches and the extraction carries the slip. A
fault in the drawing alone is caught by LVS instead (``make layout`` with
the DAC gate fault in ``signoff/misbal_core.toml``).

3.15 Model's source copy ran into the input network
---------------------------------------------------

With the S1 strap in the top schematic the input network hangs on the
strap's far end, and the model's copy of the source network grew from the
fixture's source into the CG sink, which it cannot bias. The copy now ends
at the input network's end of the strap, and the strap's 0.2 ohm and 15 pH
are left to the admittance measured at S1.

3.16 Balance and IIP2 margin lost to the drawn followers and input network
-------------------------------------------------------------------------

The followers' gate nodes carry 48 fF against the 10 fF that the schematic
estimated, most of it the coupling MIM's bottom plate to the substrate. A
sees it through the MIM, which upsets the balance of A and B that the core's
padding sets. With the followers extracted the phase error after trim at tt
went from 0.19 to 1.96 degrees and the IIP2 at code 16 fell by 0.95 dB
(``trim`` and ``iip3`` benches at tt). The input network's plate
capacitance on G2N and G2P and S1's wiring took 1.3 dB more at tt, and
little at the corners where the row binds. Every row is still met, with
the model's IIP2 row at +20.1 dBm at ff_cold against +20 dBm (190 of 200
draws, sign-off run). The shield under the plate tied to OUTP and the
plate turned over were tried on a copy of the deck and gave -36.5 and
-36.2 dB of common mode against -36.8 dB. The fix is at the core's
padding at A, cut from 45 to 14 fF (2.5 um MIM) for the drawn load. Trials
at 3.5, 2.5 and 2.0 um on the chain with every cell extracted gave the
model's IIP2 after trim at ff_cold +20.3, +20.5 and +20.5 dBm against
+20.1 dBm, and at ss_hot +22.6, +22.4 and +22.2 dBm against +22.7 dBm
(``model`` bench at the four corners). At 2.5 um the phase error after trim
reads 0.41, 0.57 and 0.56 degrees at worst at tt, ss_cold and ff_cold but
2.17 degrees at ss_hot, against 1.73, 2.09, 1.95 and 0.63 degrees at
4.5 um, the common mode -45.9 dB at tt and -30.9 dB at worst, and the
transistor IIP2 at code 16 rises at every corner (sign-off run). The
padding is 2.5 um, because the IIP2 row has the least margin.
