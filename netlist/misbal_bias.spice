* ----------------------------------------------------------------------------
* misbal_bias.spice : reference mirrors and replica bias network
* ----------------------------------------------------------------------------

.subckt misbal_bias VDD VSS IREF PB D2 G1 VC VBS VGF VNF

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* L = 2 um for matching. IREF is the diode's own gate and drain.
xn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 PB   IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PB diode, 5 PMOS units of 4 uA, the same unit as the DAC
xpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=5 mult=5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* CS bias
* ----------------------------------------------------------------------------
* 17 units (68 uA) at code 0, and the DAC adds 4 uA a code, so that M2 runs
* at M1's current density (66 uA a finger) at code 16
xpbase D2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=17 mult=17
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* M2 replica, 2 of M2's 100 fingers under 2 of its cascode's, diode-connected
* above the cascode so that it runs at M2's own Vds. A plain diode at
* Vds = Vgs leaves the ratio I2 / I(D2) to the DIBL of two Vds, which moves
* with temperature after the code is set at 27 C.
xmcr2 D2  VC D2X VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 mult=2
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xm2r  D2X D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=2 mult=2
+ ad=0.725 as=0.74 pd=5.29 ps=5.396

* cascode gate, one cascode finger at about M2's current density over
* 6.9 kohm, so that M2's Vds is 0.5 V
xpvc VC PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=18 mult=18
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcr VC VC NVC VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xrvc NVC VSS VSS sky130_fd_pr__res_high_po w=1.41 l=28.9
xcvc VC VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* CG bias
* ----------------------------------------------------------------------------
* M1 replica, one of M1's 18 fingers at 72 uA, standing on RFR = 0.55 V,
* so that G1 - Vgs1 puts RFIN at RFR. A higher RFR leaves xpg1 in triode at
* ss_cold.
xpg1 G1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=18 mult=18
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1r G1 G1 RFR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18
+ ad=0.725 as=0.806 pd=5.29 ps=5.878
* 7.6 kohm
xrfr RFR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=31.8

* sink reference, one 18th of the sink with 18 x its degeneration
xpbs VBS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=18 mult=18
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr VBS VBS NSR VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=1.837 pd=12.58 ps=13.28
* 12 units of 260 ohm in series (3.12 kohm)
xrsr1  NSR  NSR1  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr2  NSR1 NSR2  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr3  NSR2 NSR3  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr4  NSR3 NSR4  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr5  NSR4 NSR5  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr6  NSR5 NSR6  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr7  NSR6 NSR7  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr8  NSR7 NSR8  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr9  NSR8 NSR9  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr10 NSR9 NSR10 VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr11 NSR10 NSR11 VSS sky130_fd_pr__res_high_po w=5.73 l=3.3
xrsr12 NSR11 VSS  VSS sky130_fd_pr__res_high_po w=5.73 l=3.3

* ----------------------------------------------------------------------------
* Follower bias
* ----------------------------------------------------------------------------
* One 50th of a follower over one 50th of its sink at 40 uA. VNF is the sink
* gate and VGF - Vgs(follower) = VNF, so the outputs sit at VNF with every
* sink at the replica's own Vds.
xpgf VGF PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfr VGF VGF VNF VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.754 pd=5.29 ps=5.5
xnfr VNF VNF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=0.87 as=0.905 pd=6.29 ps=6.54
* bypass, 2 pF each
xcgf VGF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcnf VNF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends misbal_bias
