misbal noise: noise figure with the source at 290 K
* ----------------------------------------------------------------------------
* noise.sp : noise figure from .noise
* ----------------------------------------------------------------------------
.param code=16 supply_ramp=0 enable_at=0
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0 ac 1

* The source resistor is held at 290 K at every corner, while the circuit
* runs at the corner's temperature. It is set through dtemp, because
* ngspice 45 takes an instance temp of T as T + 300 K in the noise of a
* resistor, which put the source at 317 K.
.control
set num_threads=1
op
let source_dtemp = 16.85 - @rsrc[temp]
alter rsrc dtemp = $&source_dtemp
noise v(outp, outn) vs lin 141 300meg 1g 1
setplot noise1
let nf = db(onoise_spectrum/onoise_rsrc)
let nf_max = vecmax(nf)
let nf_300 = nf[0]
let nf_915 = nf[123]
echo "nf_max_db = $&nf_max"
echo "nf_300_db = $&nf_300"
echo "nf_915_db = $&nf_915"
.endc
.end
