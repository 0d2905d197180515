* ----------------------------------------------------------------------------
* misbal.spice : balun LNA top cell
* ----------------------------------------------------------------------------

.subckt misbal VDD VSS RFIN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN

xcore  VDD VDDP VSS S1 G1 G2N G2P VC VCP A B M PB D2
+      TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 misbal_core
xind   VSS RFIN S1 misbal_ind
xinput VSS S1 G1 G2N G2P D2 D2P VBS misbal_input
xbias  VDD VDDP VSS IREF PB D2 D2P G1 VC VCP VBS VGF VNF VGM VNM EN misbal_bias
xhold  VDD VDDP VSS M VGM VNM misbal_hold
xbuf   VDD VSS A B VGF VNF OUTP OUTN misbal_buf

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* 100 pF of gate oxide behind 3 ohm. Undamped, it would ring with the 1 nH
* bond wire near 500 MHz. Damped, VDD stays near 4 ohm and resistive at
* 1 GHz, which keeps the common mode of the unequal CG and CS currents low.
xrdamp VDD VDC sky130_fd_pr__res_generic_po w=16 l=1
* 10 x 10 pF
xcdec0 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec1 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec2 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec3 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec4 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec5 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec6 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec7 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec8 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98
xcdec9 VSS VDC VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60
+ ad=87 as=89.9 pd=617.4 ps=637.98

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* estimates of the wiring between cells, which no cell draws
cwrfin RFIN VSS 10f
cws1   S1   VSS 30f
cwa    A    VSS 25f
cwb    B    VSS 25f
cwg2n  G2N  VSS 20f
cwg2p  G2P  VSS 40f
cwoutp OUTP VSS 30f
cwoutn OUTN VSS 30f

.ends misbal
