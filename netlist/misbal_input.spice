* ----------------------------------------------------------------------------
* misbal_input.spice : CG sink, CS coupling and gate networks
* ----------------------------------------------------------------------------

.subckt misbal_input VSS S1 G1 G2N G2P D2 D2P VBS

* ----------------------------------------------------------------------------
* Common-gate sink
* ----------------------------------------------------------------------------
* 18 units of the reference in misbal_bias, so that I1 = 18 x 108 uA.
* L = 0.5 um and Vdsat near 0.15 V keep the sink out of triode with RFIN
* near 0.55 V, and the degeneration makes I1 follow IREF rather than Vth.
* W = 14.4 um rather than 12 um lowers Vdsat by 11 to 14 mV, which the
* crossing of 85 C and 1.62 V with resistors low needs. It adds about
* 10 fF at S1.
xsink S1 VBF NS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=2 m=18 mult=18
+ ad=2.088 as=2.204 pd=14.98 ps=15.68
* degeneration, 3 strings of 2 units of 195 ohm (130 ohm)
* 130 rather than 173 ohm keeps the sink out of triode at 85 C and 1.62 V
* with resistors low at M1's 1.94 mA, at some cost in NF at ss_hot.
xrsa NS  NSA VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsb NSA VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsc NS  NSC VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsd NSC VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrse NS  NSE VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsf NSE VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.48

* sink gate filter, 20 kohm and 2 pF (4 MHz)
* The reference leg's noise would otherwise reach RFIN 18 times over.
* The 42 um resistor is drawn as two series units of the gate bias
* resistors' 21 um, so that it fits one row of the MIM array. The second
* unit's head and contact length add about 0.5 kohm (3%) to the filter.
xrbfa VBS  VBFA VSS sky130_fd_pr__res_high_po w=0.69 l=21
xrbfb VBFA VBF  VSS sky130_fd_pr__res_high_po w=0.69 l=21
xcbf VBF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Common-gate bypass
* ----------------------------------------------------------------------------
* 6 pF, 30 x Cgs1, so that G1 stays an AC ground across the band
xcg1a G1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcg1b G1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcg1c G1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Common-source coupling
* ----------------------------------------------------------------------------
* Top plate on S1, so that the bottom plate's substrate capacitance loads
* the gates instead. The dividers also set each half's share of the drive.
* The cold corners want more of M2P's drive at f1 + f2 and ss_hot less at
* f2 - f1. CcN at 6 pF (50 x M2N's 0.12 pF gate at tt) and CcP at 12 pF
* (24 x M2P's 0.49 pF) give the highest of the lowest IIP2 over the corners.
* CcN 6 pF, CcP 12 pF
xccn S1 G2N sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=3
xccp S1 G2P sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=6
* gate bias from the replicas, 10 kohm each
xrb  D2  G2N VSS sky130_fd_pr__res_high_po w=0.69 l=21
xrbp D2P G2P VSS sky130_fd_pr__res_high_po w=0.69 l=21

.ends misbal_input
