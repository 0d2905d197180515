misbal enable_load: operating point and RF node admittances with EN high
* ----------------------------------------------------------------------------
* enable_load.sp : bias levels and RF node loads, EN high
* ----------------------------------------------------------------------------
.param code=16 supply_ramp=0 enable_at=0
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0

* test currents, off until a run turns one on
iprobe_rfin 0 rfin      dc 0 ac 0
iprobe_s1   0 xdut.s1   dc 0 ac 0
iprobe_a    0 xdut.a    dc 0 ac 0
iprobe_b    0 xdut.b    dc 0 ac 0
iprobe_g2n  0 xdut.g2n  dc 0 ac 0
iprobe_g2p  0 xdut.g2p  dc 0 ac 0
iprobe_outp 0 outp      dc 0 ac 0
iprobe_outn 0 outn      dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* every node at the operating point
* The op plot has no scale of its own, so wrdata repeats its first vector as
* the scale column.
op
wrdata op.data all
destroy all

* node voltage for 1 A into each RF node, so Y = 1/V
alter @iprobe_rfin[acmag] = 1
ac lin 1 915meg 915meg
wrdata ac_rfin.data v(rfin)
destroy all
alter @iprobe_rfin[acmag] = 0

alter @iprobe_s1[acmag] = 1
ac lin 1 915meg 915meg
wrdata ac_s1.data v(xdut.s1)
destroy all
alter @iprobe_s1[acmag] = 0

alter @iprobe_a[acmag] = 1
ac lin 1 915meg 915meg
wrdata ac_a.data v(xdut.a)
destroy all
alter @iprobe_a[acmag] = 0

alter @iprobe_b[acmag] = 1
ac lin 1 915meg 915meg
wrdata ac_b.data v(xdut.b)
destroy all
alter @iprobe_b[acmag] = 0

alter @iprobe_g2n[acmag] = 1
ac lin 1 915meg 915meg
wrdata ac_g2n.data v(xdut.g2n)
destroy all
alter @iprobe_g2n[acmag] = 0

alter @iprobe_g2p[acmag] = 1
ac lin 1 915meg 915meg
wrdata ac_g2p.data v(xdut.g2p)
destroy all
alter @iprobe_g2p[acmag] = 0

alter @iprobe_outp[acmag] = 1
ac lin 1 915meg 915meg
wrdata ac_outp.data v(outp)
destroy all
alter @iprobe_outp[acmag] = 0

alter @iprobe_outn[acmag] = 1
ac lin 1 915meg 915meg
wrdata ac_outn.data v(outn)
destroy all
alter @iprobe_outn[acmag] = 0
.endc
.end
