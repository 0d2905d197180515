* ----------------------------------------------------------------------------
* misbal_bias.spice : reference mirrors and replica bias network
* ----------------------------------------------------------------------------

.subckt misbal_bias VDD VDDP VSS IREF PB D2 D2P G1 VC VCP VBS VGF VNF VGM VNM EN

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
* 8 DAC units (64 uA) at code 0, and the DAC adds 8 uA a code, so that the
* replicas carry 192 uA at code 16 (5.0 mA in M2N and M2P)
xpbase D2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 m=8 mult=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* M2N replica, one of M2N's 26 fingers under one of its cascode's, diode
* connected above the cascode so that it runs at M2N's own Vds
xmcr2 D2  VC D2X VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=1 mult=1
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xm2r  D2X D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=1 mult=1
+ ad=0.725 as=0.74 pd=5.29 ps=5.396

* The M2P replica takes its current from a copy of the M2N replica, so both
* halves of the pair are set from the one base-plus-DAC sum. Their difference
* goes through R2 into the hold follower at M, never into a loop through B.
* The copy and the M2P replica run at four times the replica sum, because
* their mismatch moves B's DC level by about 4 mV per mV of Vth, and B's
* level sets how well the pair's second-order terms cancel. Four times the
* area halves that spread.
xmcr2c D2P VC D2CX VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xm2rc  D2CX D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=4 mult=4
+ ad=0.725 as=0.74 pd=5.29 ps=5.396

* M2P replica, 16 of M2P's 104 fingers under 16 of its cascode's, on VDDP
xmpcr2 D2P VCP D2PX VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=16 mult=16
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xm2pr  D2PX D2P VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=16 mult=16
+ ad=0.725 as=0.74 pd=5.29 ps=5.396

* NMOS cascode gate
* Eight M2NC fingers in series, an eighth of its W/L, carry one replica
* current copied from D2P, so that VC less the cascode's Vgs leaves M2N its
* replica's Vdsat and about 0.2 V over process, temperature and code. With
* six fingers the cascode had more room, but M2N's lower Vds cost 3 dB of
* the pair's IM2 balance at f2 - f1 at ss_hot.
xpvc   VC    D2P VDDP  VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xmcr   VC    VC  NVC1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcn1  NVC1  VC  NVC2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcn2  NVC2  VC  NVC3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcn3  NVC3  VC  NVC4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcn4  NVC4  VC  NVC5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcn5  NVC5  VC  NVC6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcn6  NVC6  VC  NVC7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcn7  NVC7  VC  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xcvc   VC    VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* PMOS cascode gate
* M2PC fingers in series (one, one, then two in parallel) at one M2N
* finger's current, a tenth of the W/L that M2PC has for that current. The
* sink leaves saturation at ss_cold near code 31, where VCP falls to 0.08 V,
* and the string then takes less current, which the margins still cover.
xnvcp  VCP   D2  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xmpcr  VCP   VCP PVC1  VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcp1  PVC1  VCP PVC2  VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcp2a PVC2  VCP VDDP  VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xvcp2b PVC2  VCP VDDP  VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xcvcp  VCP   VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* CG bias
* ----------------------------------------------------------------------------
* M1 replica, one of M1's 18 fingers at 108 uA, standing on RFR = 0.55 V,
* so that G1 - Vgs1 puts RFIN at RFR. A higher RFR leaves xpg1 in triode at
* ss_cold. M1 runs at 108 uA a finger rather than 84 uA because its
* second-order coefficient falls with current density, which the products
* at f1 + f2 at the cold corners and at f2 - f1 at ss_hot need. The sink's
* and G1's headroom at ss_hot set the limit.
xpg1 G1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=27 mult=27
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1r G1 G1 RFR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18
+ ad=0.725 as=0.806 pd=5.29 ps=5.878
* 5.1 kohm
xrfr RFR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=21.23

* sink reference, one 18th of the sink with 18 x its degeneration
xpbs VBS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=27 mult=27
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr VBS VBS NSR VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=2
+ ad=2.088 as=2.204 pd=14.98 ps=15.68
* 12 units of 195 ohm in series (2.34 kohm)
xrsr1  NSR  NSR1  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr2  NSR1 NSR2  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr3  NSR2 NSR3  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr4  NSR3 NSR4  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr5  NSR4 NSR5  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr6  NSR5 NSR6  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr7  NSR6 NSR7  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr8  NSR7 NSR8  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr9  NSR8 NSR9  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr10 NSR9 NSR10 VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr11 NSR10 NSR11 VSS sky130_fd_pr__res_high_po w=5.73 l=2.48
xrsr12 NSR11 VSS  VSS sky130_fd_pr__res_high_po w=5.73 l=2.48

* ----------------------------------------------------------------------------
* Follower bias
* ----------------------------------------------------------------------------
* One 50th of a follower's sink at 44 uA, over 50 x the sink's degeneration.
* VNF is the sink gate, so every sink carries 50 x the replica current.
* The follower replica spreads the same current over 32 fingers, which puts
* VGF 0.09 to 0.16 V below VNF plus a follower's Vgs, and the outputs sit
* that much below VNF. This leaves xpgf about the Vsd that it had before the
* sinks were degenerated. It still runs short of saturation at 1.62 V, where
* the followers get about 1.8 mA at 85 C and 1.2 mA at -40 C.
xpgf VGF PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=11 mult=11
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfr VGF VGF VNF VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=32 mult=32
+ ad=0.725 as=0.754 pd=5.29 ps=5.5
xnfr VNF VNF NNF VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=0.87 as=0.905 pd=6.29 ps=6.54
* 10 units of 340 ohm in series (3.4 kohm)
xrnf1  NNF  NNF1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf2  NNF1 NNF2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf3  NNF2 NNF3 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf4  NNF3 NNF4 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf5  NNF4 NNF5 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf6  NNF5 NNF6 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf7  NNF6 NNF7 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf8  NNF7 NNF8 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf9  NNF8 NNF9 VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
xrnf10 NNF9 VSS  VSS sky130_fd_pr__res_high_po w=5.73 l=4.7
* bypass, 2 pF each
xcgf VGF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcnf VNF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Reference for M
* ----------------------------------------------------------------------------
* One 25th of the hold follower over one 25th of its sink at 40 uA, as for
* the output followers, so that M sits near 0.78 V with the follower and
* sink at the replica's density. Kept apart from VGF and VNF so that the
* low-frequency signal at M does not reach the output followers' gates.
xpgm VGM PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfmr VGM VGM VNM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.754 pd=5.29 ps=5.5
xnmr VNM VNM VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
+ ad=0.87 as=0.905 pd=6.29 ps=6.54
xcgm VGM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcnm VNM VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* pin buffer, minimum size because EN is static during reception
xen1p ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen1n ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xen2p ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2n ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* reference clamp
* The bench reference may keep flowing while EN is low. The clamp gives it
* a path and holds the pin near 10 mV at 20 uA, so no junction is forward
* biased, and it turns off xn1 with IREF.
xpdir IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PB to VDD stops the DAC, the replica feed and every PMOS mirror
xpdpb PB   ENI VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replicas, cascode gates and references to their off levels
xpdd2  D2  ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvc  VC  ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdd2p D2P ENI VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvcp VCP ENI VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdg1  G1  ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvbs VBS ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvgf VGF ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvnf VNF ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvgm VGM ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvnm VNM ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* VC and the replica cascodes form a loop with a zero-current state. With VC
* low, no replica current flows, D2 rises to VDD and D2P to VDDP, and xpvc
* stays off. This follower then drives VC from D2 until the replicas carry
* current. In operation D2 sits 0.4 V below VC and the follower is off.
xsu    VDD D2  VC   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends misbal_bias
