* ----------------------------------------------------------------------------
* toy_input.spice : series resistor between the pin and S1
* ----------------------------------------------------------------------------
.subckt toy_input VSS RFIN S1
rser  RFIN MID 4
rser2 MID S1 6
rbias S1 VSS 1k
.ends toy_input
