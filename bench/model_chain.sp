misbal model: operating points and node admittances of the chain
* ----------------------------------------------------------------------------
* model_chain.sp : chain records for the error model
* ----------------------------------------------------------------------------
* A template of the model bench, which fills the fields in braces.
.include {header}
.include {netlist}
.include {root}/netlist/misbal.spice
.param code=16 supply_ramp=0 enable_at=0
.include {root}/bench/fixture.sp
vs src 0 dc 0 ac 1

* source network alone, from the same source into a short at S1
{source_block}
vnorton {source_end} 0 dc 0 ac 0

* test currents, off until a run turns one on
iprx 0 xdut.s1   dc 0 ac 0
ipra 0 xdut.a    dc 0 ac 0
iprb 0 xdut.b    dc 0 ac 0
iprdn 0 xdut.xcore.dn dc 0 ac 0
iprdp 0 xdut.xcore.dp dc 0 ac 0
iprp 0 xdut.vddp dc 0 ac 0
iprop 0 outp     dc 0 ac 0
iproon 0 outn    dc 0 ac 0
{side_sources}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* operating points at both ends of the trim and at code 16
{pins_code0}
op
wrdata op_code0.data {op_vectors}
destroy all
{pins_code31}
op
wrdata op_code31.data {op_vectors}
destroy all
{pins_code16}
op
wrdata op_code16.data {op_vectors}
destroy all

* B's DC level against a test current into B
dc iprb {b_start} {b_stop} {b_step}
wrdata dc_b.data v(xdut.b) v(xdut.m)
destroy all

* transistor gain
ac lin {points} {start} {stop}
wrdata ac_source.data v(outp) v(outn) v(xdut.s1) v(xdut.a) v(xdut.b) {source_probe}
destroy all
alter @vs[acmag] = 0

* devices' node S1, and the source network driven from S1
alter @iprx[acmag] = 1
alter @vnorton[acmag] = 1
ac lin {points} {start} {stop}
wrdata ac_rfin.data v(xdut.s1) v(xdut.g2n) v(xdut.g2p) v(xdut.xcore.dn) v(xdut.xcore.dp) v(xdut.vddp) v(xdut.b) v(xdut.a) v(xdut.g1) v(xdut.vc) v(xdut.vcp) {source_probe}
destroy all
alter @iprx[acmag] = 0
alter @vnorton[acmag] = 0

* A and its follower
alter @ipra[acmag] = 1
ac lin {points} {start} {stop}
wrdata ac_a.data v(xdut.a) v(xdut.xbuf.gp) v(outp)
destroy all
alter @ipra[acmag] = 0

* B and its follower
alter @iprb[acmag] = 1
ac lin {points} {start} {stop}
wrdata ac_b.data v(xdut.b) v(xdut.xbuf.gn) v(outn)
destroy all
alter @iprb[acmag] = 0

* cascode nodes
alter @iprdn[acmag] = 1
ac lin {points} {start} {stop}
wrdata ac_dn.data v(xdut.b) v(xdut.xcore.dn)
destroy all
alter @iprdn[acmag] = 0
alter @iprdp[acmag] = 1
ac lin {points} {start} {stop}
wrdata ac_dp.data v(xdut.b) v(xdut.xcore.dp)
destroy all
alter @iprdp[acmag] = 0

* M2P's rail
alter @iprp[acmag] = 1
ac lin {points} {start} {stop}
wrdata ac_vddp.data v(xdut.vddp)
destroy all
alter @iprp[acmag] = 0

* outputs
alter @iprop[acmag] = 1
ac lin {points} {start} {stop}
wrdata ac_outp.data v(outp)
destroy all
alter @iprop[acmag] = 0
alter @iproon[acmag] = 1
ac lin {points} {start} {stop}
wrdata ac_outn.data v(outn)
destroy all
alter @iproon[acmag] = 0

* nodes outside the model's node equations
{side_runs}

* transistor noise figure, with the source held at 290 K as in the noise bench
alter @vs[acmag] = 1
op
let source_dtemp = 16.85 - @rsrc[temp]
alter rsrc dtemp = $&source_dtemp
noise v(outp, outn) vs lin {noise_points} {noise_start} {noise_stop} 1
setplot noise1
let nf = db(onoise_spectrum/onoise_rsrc)
wrdata noise.data nf
.endc
.end
