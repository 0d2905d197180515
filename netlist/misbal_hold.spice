* ----------------------------------------------------------------------------
* misbal_hold.spice : R2's cold end and M2P's own rail
* ----------------------------------------------------------------------------

.subckt misbal_hold VDD VDDP VSS M VGM VNM

* ----------------------------------------------------------------------------
* Hold of M
* ----------------------------------------------------------------------------
* 25 units of the reference in misbal_bias at 1 mA. The follower sources or
* sinks the difference of the two replica currents, so it must stay on with
* the difference at 3 sigma and the corner skew.
xfm  VDD VGM M   VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=25 mult=25
+ ad=0.725 as=0.754 pd=5.29 ps=5.5
xsm  M   VNM VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=25 mult=25
+ ad=0.87 as=0.905 pd=6.29 ps=6.54
* 0.6 nF of low-threshold gate, |Z_M| = 0.038 R2 at 100 MHz, so that the
* paths still balance at f2 - f1
xcm  VSS M VSS VSS sky130_fd_pr__nfet_01v8_lvt w=600 l=4 nf=60 m=30
+ ad=87 as=89.9 pd=617.4 ps=637.98

* ----------------------------------------------------------------------------
* M2P rail
* ----------------------------------------------------------------------------
* 3 ohm feed and 0.5 nF, 0.33 to 0.37 ohm from 0.9 to 1.0 GHz at tt
xrvp VDD VDDP sky130_fd_pr__res_generic_po w=16 l=1
xcvp VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=2 nf=60 m=50
+ ad=87 as=89.9 pd=617.4 ps=637.98

.ends misbal_hold
