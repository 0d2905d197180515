misbal ac: gain, S11 and output common mode
* ----------------------------------------------------------------------------
* ac.sp : small-signal gain, S11 and common mode
* ----------------------------------------------------------------------------
.param code=16 supply_ramp=0 enable_at=0
.include $ROOT/netlist/misbal.spice
.include $ROOT/netlist/misbal_core.spice
.include $ROOT/netlist/misbal_ind.spice
.include $ROOT/netlist/misbal_input.spice
.include $ROOT/netlist/misbal_bias.spice
.include $ROOT/netlist/misbal_hold.spice
.include $ROOT/netlist/misbal_buf.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0 ac 1

.control
set num_threads=1
ac lin 291 100meg 3g

* differential gain over vs/2, S11 at the port
let gain = db(2*(v(outp) - v(outn)))
let s11 = db(2*v(port) - 1)
let cm = db((v(outp) + v(outn))/(v(outp) - v(outn)))
meas ac gain_min_db min gain from=300meg to=1g
meas ac s11_max_db max s11 from=300meg to=1g
meas ac cm_ratio_db find cm at=1g
meas ac gain_915_db find gain at=915meg
.endc
.end
