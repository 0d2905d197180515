misbal tran: a -40 dBm tone at 915 MHz through the whole chain
* ----------------------------------------------------------------------------
* tran.sp : transient gain, supply power and bias headroom
* ----------------------------------------------------------------------------
* -40 dBm available from 50 ohm is 6.325 mV peak open circuit
.param code=16
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0 sin(0 6.325m 915meg)

.control
set num_threads=1

* headroom at the operating point
op
let sink_vds = v(rfin) - v(xdut.xinput.ns)
let sink_margin = sink_vds - @m.xdut.xinput.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let g1_headroom = v(vdd) - v(xdut.g1)
let b_headroom = v(xdut.b) - v(xdut.xcore.d2c)
echo "sink_vds_v = $&sink_vds"
echo "sink_margin_v = $&sink_margin"
echo "g1_headroom_v = $&g1_headroom"
echo "rfin_dc_v = $&v(rfin)"
echo "cascode_vds_v = $&b_headroom"
echo "out_dc_v = $&v(outp)"

* cascode headroom at the top code
alterparam code=31
reset
op
let b_headroom_top = v(xdut.b) - v(xdut.xcore.d2c)
echo "cascode_vds_code31_v = $&b_headroom_top"
alterparam code=16
reset

* 8 ns of settling, then 32 whole cycles
tran 5p 43n 0 5p
linearize v(outp) v(outn) i(vsup) v(vsup)
wrdata tran.data v(outp) v(outn) i(vsup) v(vsup)
.endc
.end
