* misbal_bias
.subckt misbal_bias VDD VDDP VSS IREF PB D2 D2P G1 VC VCP VBS VGF VNF VGM VNM EN
xn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
xen1p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xen1n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpdvc VC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcvc VC VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xsu VDD D2 VC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends misbal_bias
