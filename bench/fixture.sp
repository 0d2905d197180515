* ----------------------------------------------------------------------------
* fixture.sp : board, package and load around misbal
* ----------------------------------------------------------------------------
* Include after setting the parameters code, supply_ramp and enable_at.
* supply_ramp = 0 holds the supply at vdd from the start, and enable_at = 0
* holds EN high.

* supply through the bond wire
vsup   vsup 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {supply_ramp + 1p} {vdd})
lbond  vsup vbond 1n
rbond  vbond vdd 0.2

* 20 uA bench reference into IREF
* Fed from its own supply, so that i(vsup) is the macro's current alone.
vref   vref 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {supply_ramp + 1p} {vdd})
iref   vref iref pwl(0 {supply_ramp > 0 ? 0 : 20u} {supply_ramp + 1p} 20u)

* enable pin from a CMOS driver, 100 ps edge
ven    den 0 pwl(0 {enable_at > 0 ? 0 : vdd} {enable_at + 1p} {enable_at > 0 ? 0 : vdd}
+                {enable_at + 101p} {vdd})
ren    den en 100

* trim pins from CMOS drivers
vtrim0 dtrim0 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1 dtrim1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2 dtrim2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3 dtrim3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4 dtrim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rtrim0 dtrim0 trim0 100
rtrim1 dtrim1 trim1 100
rtrim2 dtrim2 trim2 100
rtrim3 dtrim3 trim3 100
rtrim4 dtrim4 trim4 100

* antenna, board coupling and pad
rsrc   src  port 50
cboard port rfin 1n
cpad   rfin 0 200f

xdut vdd 0 rfin outp outn iref trim0 trim1 trim2 trim3 trim4 en misbal

* mixer input
cloadp outp 0 300f
cloadn outn 0 300f
