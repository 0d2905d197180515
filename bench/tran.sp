misbal tran: a -40 dBm tone at 915 MHz through the whole chain
* ----------------------------------------------------------------------------
* tran.sp : transient gain, supply power and bias headroom
* ----------------------------------------------------------------------------
* -40 dBm available from 50 ohm is 6.325 mV peak open circuit
.param code=16 supply_ramp=0 enable_at=0
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0 sin(0 6.325m 915meg)

* Vdsat probes
* Copies of the CG sink's unit and of the replicas in misbal_bias, each
* terminal held at its device's node by an ideal source, so that they load
* nothing. Extraction renumbers the drawn cells' devices, so the devices
* themselves cannot be read by name.
es1    ps1   0 xdut.s1i        0 1
evbf   pvbf  0 xdut.xinput.vbf 0 1
ens    pns   0 xdut.xinput.ns  0 1
ed2    pd2   0 xdut.d2         0 1
ed2x   pd2x  0 xdut.xbias.d2x  0 1
evc    pvc   0 xdut.vc         0 1
ed2p   pd2p  0 xdut.d2p        0 1
ed2px  pd2px 0 xdut.xbias.d2px 0 1
evcp   pvcp  0 xdut.vcp        0 1
evddp  pvddp 0 xdut.vddp       0 1
xsink  ps1   pvbf pns   0     sky130_fd_pr__nfet_01v8 w=14.4 l=0.5 nf=2
+ ad=2.088 as=2.204 pd=14.98 ps=15.68
xm2r   pd2x  pd2  0     0     sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xmcr2  pd2   pvc  pd2x  0     sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xm2pr  pd2px pd2p pvddp pvddp sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396
xmpcr2 pd2p  pvcp pd2px pvddp sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=0.725 as=0.74 pd=5.29 ps=5.396

.control
set num_threads=1

* headroom at the operating point
op
let sink_vds = v(xdut.s1i) - v(xdut.xinput.ns)
let sink_margin = sink_vds - @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let g1_headroom = v(vdd) - v(xdut.g1)
echo "sink_vds_v = $&sink_vds"
echo "sink_margin_v = $&sink_margin"
echo "g1_headroom_v = $&g1_headroom"
echo "rfin_dc_v = $&v(rfin)"
echo "out_dc_v = $&v(outp)"

* CS stack at both ends of the trim
* Vdsat is read from each device's replica in misbal_bias, which runs at the
* device's own current density, through the probes above.
alterparam code=0
reset
op
let m2n_margin_code0 = v(xdut.xcore.dn) - @m.xm2r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2nc_margin_code0 = v(xdut.b) - v(xdut.xcore.dn) - @m.xmcr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2p_margin_code0 = v(xdut.vddp) - v(xdut.xcore.dp) - abs(@m.xm2pr.msky130_fd_pr__pfet_01v8[vdsat])
let m2pc_margin_code0 = v(xdut.xcore.dp) - v(xdut.b) - abs(@m.xmpcr2.msky130_fd_pr__pfet_01v8[vdsat])
let m_offset_code0 = abs(v(xdut.m) - v(xdut.vnm))
echo "m2n_margin_code0_v = $&m2n_margin_code0"
echo "m2nc_margin_code0_v = $&m2nc_margin_code0"
echo "m2p_margin_code0_v = $&m2p_margin_code0"
echo "m2pc_margin_code0_v = $&m2pc_margin_code0"
echo "m_offset_code0_v = $&m_offset_code0"

alterparam code=31
reset
op
let m2n_margin_code31 = v(xdut.xcore.dn) - @m.xm2r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2nc_margin_code31 = v(xdut.b) - v(xdut.xcore.dn) - @m.xmcr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2p_margin_code31 = v(xdut.vddp) - v(xdut.xcore.dp) - abs(@m.xm2pr.msky130_fd_pr__pfet_01v8[vdsat])
let m2pc_margin_code31 = v(xdut.xcore.dp) - v(xdut.b) - abs(@m.xmpcr2.msky130_fd_pr__pfet_01v8[vdsat])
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
