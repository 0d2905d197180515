* misbal_bias
.subckt misbal_bias VDD VDDP VSS IREF PB D2 D2P G1 VC VCP VBS VGF VNF VGM VNM EN
xn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
xcvc VC VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends misbal_bias
