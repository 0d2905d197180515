* misbal_core, extracted by Magic
.subckt misbal_core VDD VSS
.ends
