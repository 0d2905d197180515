misbal iip3: two tones at 900 and 1000 MHz, -30 dBm each
* ----------------------------------------------------------------------------
* iip3.sp : third-order intercept from a two-tone transient
* ----------------------------------------------------------------------------
* -30 dBm available from 50 ohm is 20 mV peak open circuit
.param code=16 supply_ramp=0 enable_at=0
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs   src mid dc 0 sin(0 20m 900meg)
vs2  mid 0   dc 0 sin(0 20m 1000meg)
.options reltol=1e-4

.control
set num_threads=1

* 10 ns of settling, then three 10 ns common periods
tran 4p 40n 0 4p
linearize v(outp) v(outn)
wrdata iip3.data v(outp) v(outn)
.endc
.end
