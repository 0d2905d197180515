* misbal_core schematic copy
.subckt misbal_core A B
.ends
