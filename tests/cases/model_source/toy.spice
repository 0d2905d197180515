* ----------------------------------------------------------------------------
* toy.spice : top cell of the source network cases
* ----------------------------------------------------------------------------
.subckt toy VDD VSS RFIN OUT
xin  VSS RFIN S1 toy_input
cws1 S1 VSS 1p
rout VDD OUT 1k
.ends toy
