* ----------------------------------------------------------------------------
* misbal_core.spice : gain devices, loads and trim DAC
* ----------------------------------------------------------------------------

.subckt misbal_core VDD VSS RFIN G1 G2 VC A B PB D2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ----------------------------------------------------------------------------
* Gain devices
* ----------------------------------------------------------------------------
* Low threshold so that G1 stays 0.2 V below VDD at ss_cold. M1 and M2 share
* one finger (5 um / 0.18 um) at one current density (about 66 uA a finger at
* code 16), so that gm2 / (gm1 + gmb1) holds over process. L = 0.18 um rather
* than 0.3 um halves M2's input capacitance, which S11 cannot afford, while
* M2's flicker noise stays under 1 % of F at 300 MHz. Every ratioed device is
* written as m units of one finger, because the PDK scales its corner Vth
* shift with the instance width, not the finger width.
* common gate, gm1 + gmb1 = 19 mS at 1.25 mA
xm1  A   G1 RFIN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=18 mult=18
+ ad=0.725 as=0.806 pd=5.29 ps=5.878
* common source, gm2 = 92 mS at 6.7 mA
xm2  D2C G2 VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 m=100 mult=100
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
* M2's cascode takes its Miller capacitance off RFIN and holds M2's Vds near
* 0.5 V whatever the supply and code.
xm2c B   VC D2C  VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=100 mult=100
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
* wire load between M2 and its cascode, an estimate until the core is drawn
cwd2c D2C VSS 15f

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* One 1.1 kohm unit for both loads so that R2/R1 holds over process.
* R1 = 4 units (275 ohm)
xr1a VDD A VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr1b VDD A VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr1c VDD A VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr1d VDD A VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
* R2 = 23 units (48 ohm), set by gm2 k R2 = (gm1 + gmb1) R1
xr2a VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2b VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2c VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2d VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2e VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2f VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2g VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2h VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2i VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2j VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2k VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2l VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2m VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2n VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2o VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2p VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2q VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2r VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2s VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2t VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2u VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2v VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
xr2w VDD B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39

* padding at B, so that R2 C(B) = R1 C(A) and the outputs stay 180 degrees
* apart (3.5 degrees without it at 1 GHz)
xcpb B VSS sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* ----------------------------------------------------------------------------
* Trim DAC
* ----------------------------------------------------------------------------
* 4 uA PMOS units from PB, binary weighted, one instance each so that every
* unit draws its own mismatch. A PMOS switch, on while its pin is high, passes
* the bit's current into the M2 replica (D2). NMOS switches were tried first
* and starve at ss_cold, where D2 sits at 0.75 V under a 1.62 V gate.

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
xu0a  S0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0   D2 TRIMB0 S0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xu1a  S1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu1b  S1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1   D2 TRIMB1 S1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xu2a  S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2b  S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2c  S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2d  S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2   D2 TRIMB2 S2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
xu3a  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3b  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3c  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3d  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3e  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3f  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3g  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu3h  S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3   D2 TRIMB3 S3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
xu4a  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4b  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4c  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4d  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4e  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4f  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4g  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4h  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4i  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4j  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4k  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4l  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4m  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4n  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4o  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu4p  S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4   D2 TRIMB4 S4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy unit, held off
xud   VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends misbal_core
