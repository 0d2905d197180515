* ----------------------------------------------------------------------------
* fixture.sp : source, shunt and supply around a toy chain
* ----------------------------------------------------------------------------
vsup  vsup 0 1.8
rfeed vsup vdd 5
rsrc  src port 50
rshnt port 0 200
xdut  vdd 0 port out toy
cload out 0 1p
