* misbal_buf
.subckt misbal_buf VDD VSS
.ends
