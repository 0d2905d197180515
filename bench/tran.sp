misbal tran: a -40 dBm tone at 915 MHz through the whole chain
* ----------------------------------------------------------------------------
* tran.sp : transient gain, supply power and bias headroom
* ----------------------------------------------------------------------------
* -40 dBm available from 50 ohm is 6.325 mV peak open circuit
.param code=16 supply_ramp=0 enable_at=0
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0 sin(0 6.325m 915meg)

.control
set num_threads=1

* headroom at the operating point
* The sink's Vdsat is read from its reference in misbal_bias, one unit of
* the sink at the sink's current density, because the drawn input network's
* devices are renumbered by extraction. On the schematic it reads 3.5 to
* 5 mV more margin than the sink itself at the four locked corners.
op
let sink_vds = v(xdut.s1) - v(xdut.xinput.ns)
let sink_margin = sink_vds - @m.xdut.xbias.xsr.msky130_fd_pr__nfet_01v8[vdsat]
let g1_headroom = v(vdd) - v(xdut.g1)
echo "sink_vds_v = $&sink_vds"
echo "sink_margin_v = $&sink_margin"
echo "g1_headroom_v = $&g1_headroom"
echo "rfin_dc_v = $&v(rfin)"
echo "out_dc_v = $&v(outp)"

* CS stack at both ends of the trim
* Vdsat is read from each device's replica in misbal_bias, which runs at the
* device's own current density, because the drawn core's devices are
* renumbered by extraction.
alterparam code=0
reset
op
let m2n_margin_code0 = v(xdut.xcore.dn) - @m.xdut.xbias.xm2r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2nc_margin_code0 = v(xdut.b) - v(xdut.xcore.dn) - @m.xdut.xbias.xmcr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2p_margin_code0 = v(xdut.vddp) - v(xdut.xcore.dp) - abs(@m.xdut.xbias.xm2pr.msky130_fd_pr__pfet_01v8[vdsat])
let m2pc_margin_code0 = v(xdut.xcore.dp) - v(xdut.b) - abs(@m.xdut.xbias.xmpcr2.msky130_fd_pr__pfet_01v8[vdsat])
let m_offset_code0 = abs(v(xdut.m) - v(xdut.vnm))
echo "m2n_margin_code0_v = $&m2n_margin_code0"
echo "m2nc_margin_code0_v = $&m2nc_margin_code0"
echo "m2p_margin_code0_v = $&m2p_margin_code0"
echo "m2pc_margin_code0_v = $&m2pc_margin_code0"
echo "m_offset_code0_v = $&m_offset_code0"

alterparam code=31
reset
op
let m2n_margin_code31 = v(xdut.xcore.dn) - @m.xdut.xbias.xm2r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2nc_margin_code31 = v(xdut.b) - v(xdut.xcore.dn) - @m.xdut.xbias.xmcr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2p_margin_code31 = v(xdut.vddp) - v(xdut.xcore.dp) - abs(@m.xdut.xbias.xm2pr.msky130_fd_pr__pfet_01v8[vdsat])
let m2pc_margin_code31 = v(xdut.xcore.dp) - v(xdut.b) - abs(@m.xdut.xbias.xmpcr2.msky130_fd_pr__pfet_01v8[vdsat])
let m_offset_code31 = abs(v(xdut.m) - v(xdut.vnm))
let power_code31 = -v(vsup)*i(vsup)*1000
echo "m2n_margin_code31_v = $&m2n_margin_code31"
echo "m2nc_margin_code31_v = $&m2nc_margin_code31"
echo "m2p_margin_code31_v = $&m2p_margin_code31"
echo "m2pc_margin_code31_v = $&m2pc_margin_code31"
echo "m_offset_code31_v = $&m_offset_code31"
echo "power_code31_mw = $&power_code31"
alterparam code=16
reset

* 8 ns of settling, then 32 whole cycles
tran 5p 43n 0 5p
linearize v(outp) v(outn) i(vsup) v(vsup)
wrdata tran.data v(outp) v(outn) i(vsup) v(vsup)
.endc
.end
