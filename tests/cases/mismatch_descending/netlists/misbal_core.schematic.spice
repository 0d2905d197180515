* misbal_core
.subckt misbal_core A B VSS
xr1 A B VSS sky130_fd_pr__res_high_po w=2.85 l=8.39
.ends misbal_core
