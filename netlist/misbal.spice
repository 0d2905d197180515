* ----------------------------------------------------------------------------
* misbal.spice : balun LNA top cell
* ----------------------------------------------------------------------------

.subckt misbal VDD VSS RFIN OUTP OUTN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN

xcore  VDD VDDP VSS S1 G1 G2N G2P VC VCP A B M PB D2
+      TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 misbal_core
xind   VSS RFIN S1I misbal_ind
xinput VSS S1I G1 G2N G2P D2 D2P VBS misbal_input
xbias  VDD VDDP VSS IREF PB D2 D2P G1 VC VCP VBS VGF VNF VGM VNM EN misbal_bias
xhold  VDD VDDPH VSSH MH VGM VNM misbal_hold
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
* Straps between cells
* ----------------------------------------------------------------------------
* Estimates for the floorplan that the drawn cells allow: the input network
* below the core with its S1 edge facing the core's S1 trunk, and the hold
* cell above the core, turned so that its VDDP edge lies against the core's
* top edge over the M2P block.
* Sheet resistances are 0.047 ohm/sq for met3 and met4 and 0.029 for met5,
* and a via2 or via3 cut is about 3.4 ohm.

* VDDP, 15 um of met4 and met5 10 um wide, over VSS on met4 1.3 um below,
* with about 100 via3 cuts onto the core's trunk (0.07 ohm). The pair's loop
* inductance (2.5 pH) and the via stacks' give about 5 pH, all placed here.
rsvddp VDDP  VDDPS 0.07
lsvddp VDDPS VDDPH 5p
* the hold cell's VSS return beside it, on the same geometry
rsvssh VSSH  VSS   0.07

* M, 60 um of met3 2 um wide from the hold's M port down to the core's M
* trunk (1.4 ohm and via stacks), about 1 nH/mm
rsm    M     MS    1.5
lsm    MS    MH    60p

* S1, 15 um of met3 and met4 4 um wide from the input network's edge to the
* core's S1 trunk, about 1 nH/mm
rss1   S1    S1S   0.2
lss1   S1S   S1I   15p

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
