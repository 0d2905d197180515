* misbal_ind schematic copy
.subckt misbal_ind A B
.ends
