.. ---------------------------------------------------------------------------
.. failures.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
misbal design failures
======================

Each entry is a failure seen in simulation while the first cut was built,
with its cause and the fix now in the netlists. Every figure comes from an
ngspice 45 run of the schematic at the corner named, made with the PDK's
combined models while the failure stood. Those runs are not kept, because
the netlists they ran have since changed. Figures after a fix come from
``signoff run signoff/misbal.toml`` on the current netlists.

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
