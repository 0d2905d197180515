misbal enable: idle current with EN low, wake time and gain after wake
* ----------------------------------------------------------------------------
* enable.sp : power-down current and wake from a long power-down
* ----------------------------------------------------------------------------
* The transient starts from the operating point with EN low, the state that
* a long power-down leaves, and EN rises at enable_at.
.param code=16 supply_ramp=0 enable_at=100n
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0 sin(0 6.325m 915meg)

.control
set num_threads=1

* EN low, then raised
tran 20p 2.3u 0 20p
meas tran idle_current avg i(vsup) from=45.36n to=100n
meas tran iref_level avg v(iref) from=45.36n to=100n
let pd_current = -idle_current*1e6
echo "pd_current_ua = $&pd_current"
echo "iref_off_v = $&iref_level"
linearize v(outp) v(outn) v(en)
wrdata enable.data v(outp) v(outn) v(en)

* EN high from the start, the reference for the gain after wake
alterparam enable_at=0
reset
tran 20p 43n 0 20p
linearize v(outp) v(outn)
wrdata enable_ref.data v(outp) v(outn)
.endc
.end
