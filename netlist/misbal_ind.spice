* ----------------------------------------------------------------------------
* misbal_ind.spice : input series inductor
* ----------------------------------------------------------------------------
* A cell of its own, because Magic extracts no inductance and would take a
* drawn spiral for plain metal that merges RFIN with S1, and netgen's setup
* knows none of the kit's inductors but ind_04_01 and ind_04_02. It is
* simulated from this schematic and drawn when the macro is assembled.

.subckt misbal_ind VSS RFIN S1

* ----------------------------------------------------------------------------
* Half of ind_05_125, end a to the centre tap (2.9 nH, 1.8 ohm). M1's
* second-order current is cancelled only where the admittance outside M1
* equals gm1, and the capacitance at the devices' node breaks that at
* f1 + f2. The inductor makes the source seen from S1 less capacitive there
* and improves S11 across the band. The end-to-end ind_03_90 (1.5 nH) gave
* 8 dB less at f1 + f2 at ss_hot, and half of ind_05_220 (5 nH) overshoots
* and gives 6 to 12 dB less at every corner.
xlin RFIN LOPEN S1 VSS sky130_fd_pr__ind_05_125

.ends misbal_ind
