* misbal_core, extracted by Magic
.subckt misbal_core A B
.ends
