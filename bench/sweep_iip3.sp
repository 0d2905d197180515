misbal sweep_iip3: two tones at 900 and 1000 MHz, tone_dbm each
* ----------------------------------------------------------------------------
* sweep_iip3.sp : two-tone transient at one input power
* ----------------------------------------------------------------------------
* tone_dbm is the power available from 50 ohm in each tone, set with
* --at tone_dbm=... The open-circuit peak is 2 sqrt(2 x 50 ohm x 1 mW)
* 10^(tone_dbm/20), twice the peak into a matched load.
.param code=16 supply_ramp=0 enable_at=0
.param tone_dbm=-30
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs   src mid dc 0 sin(0 {2*sqrt(0.1)*pow(10, tone_dbm/20)} 900meg)
vs2  mid 0   dc 0 sin(0 {2*sqrt(0.1)*pow(10, tone_dbm/20)} 1000meg)
.options reltol=1e-4

.control
set num_threads=1

* 10 ns of settling, then three 10 ns common periods
tran 4p 40n 0 4p
linearize v(outp) v(outn) v(src)
wrdata sweep_iip3.data v(outp) v(outn) v(src)
.endc
.end
