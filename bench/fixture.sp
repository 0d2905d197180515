* ----------------------------------------------------------------------------
* fixture.sp : board, package and load around misbal
* ----------------------------------------------------------------------------
* Include after setting the parameters code, vsig, freq and vtone2.

* supply through the bond wire
vsup   vsup 0 {vdd}
lbond  vsup vbond 1n
rbond  vbond vdd 0.2

* 20 uA bench reference into IREF
iref   vsup iref 20u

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

xdut vdd 0 rfin outp outn iref trim0 trim1 trim2 trim3 trim4 misbal

* mixer input
cloadp outp 0 300f
cloadn outn 0 300f
