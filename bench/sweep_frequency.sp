misbal sweep_frequency: gain, S11 and noise figure from 0.1 to 3 GHz
* ----------------------------------------------------------------------------
* sweep_frequency.sp : gain, S11 and noise figure against frequency
* ----------------------------------------------------------------------------
.param code=16 supply_ramp=0 enable_at=0
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0 ac 1

* The source resistor is held at 290 K through dtemp, as in the noise
* bench, because ngspice 45 reads an instance temp as T + 300 K in the
* noise of a resistor.
.control
set num_threads=1
op
let source_dtemp = 16.85 - @rsrc[temp]
alter rsrc dtemp = $&source_dtemp

* Gain over vs/2 and S11 in 10 MHz steps. The linear grid holds 0.3 and
* 1.0 GHz as points, so the band edges are measured and not skipped.
ac lin 291 100meg 3g
let gain = db(2*(v(outp) - v(outn)))
let s11 = db(2*v(port) - 1)
meas ac gain_min_db min gain from=300meg to=1g
meas ac s11_max_db max s11 from=300meg to=1g
wrdata sweep_ac.data gain s11

* noise figure on the same grid
noise v(outp, outn) vs lin 291 100meg 3g 1
setplot noise1
let nf = db(onoise_spectrum/onoise_rsrc)

* worst over the band, points 20 to 90
let nf_band = nf[20,90]
let nf_max = vecmax(nf_band)
echo "nf_max_db = $&nf_max"
wrdata sweep_noise.data nf
.endc
.end
