* misbal_input schematic copy
.subckt misbal_input A B
.ends
