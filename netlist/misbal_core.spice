* ----------------------------------------------------------------------------
* misbal_core.spice : gain devices, loads and trim DAC
* ----------------------------------------------------------------------------

.subckt misbal_core VDD VDDP VSS RFIN G1 G2N G2P VC VCP A B M PB D2
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ----------------------------------------------------------------------------
* Common gate
* ----------------------------------------------------------------------------
* Every ratioed device is m units of one finger, because the PDK scales its
* corner Vth shift with the instance width, not the finger width.
* low threshold, so that G1 stays 0.2 V below VDD at ss_cold
* gm1 + gmb1 = 24 mS at 1.94 mA at tt (20 to 28 mS over the corners)
xm1   A   G1  RFIN VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=18 mult=18
+ ad=0.725 as=0.806 pd=5.29 ps=5.878

* ----------------------------------------------------------------------------
* Complementary common source
* ----------------------------------------------------------------------------
* M2N and M2P carry one current, 5.0 mA at code 16. Their signal currents
* add at B while their square-law terms subtract. The pair is sized for the
* least second-order product at B, which puts M2P near gm2N, not at its own
* best gm.
* gm2N = 37 mS, L = 0.18 um for input capacitance
xm2n  DN  G2N VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=26 mult=26
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xm2nc B   VC  DN   VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=26 mult=26
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
* gm2P = 35 mS, source and well on VDDP
xm2p  DP  G2P VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=104 mult=104
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xm2pc B   VCP DP   VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=104 mult=104
+ ad=0.725 as=0.74 pd=5.29 ps=5.396

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* One 1.1 kohm unit for both loads so that R2/R1 holds over process.
* R1, 4 units (275 ohm)
xr1a VDD A   VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr1b VDD A   VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr1c VDD A   VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr1d VDD A   VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
* R2, 13 units (85 ohm), balanced at code 16 at tt with M1 at 1.94 mA
xr2a B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2b B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2c B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2d B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2e B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2f B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2g B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2h B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2i B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2j B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2k B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2l B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2m B M VSS sky130_fd_pr__res_high_po w=2.85 l=8.39

* padding at A, about 14 fF against the drawn B's 210 fF of wiring
* It was 45 fF before the followers were drawn. Their coupling MIM's bottom
* plate adds about 40 fF at the gate, which A sees through the MIM, and
* the phase error after trim rose to 2.1 degrees at the cold corners. At
* 14 fF it reads about 0.6 degrees there and 2.2 degrees at ss_hot, the
* model's IIP2 after trim rises at ff_cold and ss_cold and falls 0.35 dB
* at ss_hot, which has the margin, and the transistor IIP2 at code 16
* rises at every corner.
xcpa  A   VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* ----------------------------------------------------------------------------
* Trim DAC
* ----------------------------------------------------------------------------
* 8 uA PMOS units from PB, binary weighted, one instance each so that every
* unit draws its own mismatch. The unit is twice the bias cell's 4 uA,
* because the CS gain rises more slowly than the square root of its current
* and code 31 would otherwise not reach +1 dB. A PMOS switch, on while its
* pin is high, passes the bit's current into the M2N replica (D2). NMOS
* switches starve at ss_cold, where D2 sits at 0.75 V under a 1.62 V gate.

* pin inverters, minimum size because the pins are static
xip0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* A switch's source rises until it carries its bit's current (0.4 V above
* D2 at tt), which still leaves the units 0.36 V of Vds at ss_cold.

* bit 0
xu0a  S0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0   D2 TRIMB0 S0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
xu1a  S1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu1b  S1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1   D2 TRIMB1 S1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
xu2a  S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu2b  S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu2c  S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu2d  S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2   D2 TRIMB2 S2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
xu3a  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3b  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3c  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3d  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3e  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3f  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3g  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu3h  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3   D2 TRIMB3 S3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 4
xu4a  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4b  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4c  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4d  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4e  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4f  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4g  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4h  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4i  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4j  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4k  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4l  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4m  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4n  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4o  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xu4p  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4   D2 TRIMB4 S4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dummy unit, held off
xud   VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends misbal_core
