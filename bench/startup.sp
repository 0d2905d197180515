misbal startup: gain after a supply ramp with every node at 0 V
* ----------------------------------------------------------------------------
* startup.sp : start-up of the bias loop from a supply ramp
* ----------------------------------------------------------------------------
* The first transient starts with every node at 0 V and ramps the supply over
* supply_ramp. The tone starts settle after the ramp's end and is read as in
* the function bench. The second transient starts from the operating point.
.param code=16 supply_ramp=1u enable_at=0
.param settle=2u
.param tone_at={supply_ramp > 0 ? supply_ramp + settle : 0}
.csparam ramp_stop={supply_ramp + settle + 43n}
.csparam ramp_tone={supply_ramp + settle}
.include $ROOT/netlist/misbal.spice
.include $ROOT/bench/fixture.sp
vs src 0 dc 0 sin(0 6.325m 915meg {tone_at})

* time points every 10 ps from the tone's start
* The ramp may then take long steps, while the tone is read as finely as on
* a 20 ps grid. A maximum step of 1 ns alone reads the gain 0.5 dB low.
vgrid grid 0 pulse(0 1 {tone_at} 10p 10p 10p 40p)
rgrid grid 0 1k

.control
set num_threads=1

* every node at 0 V, supply ramped
tran 20p $&ramp_stop $&ramp_tone 1n uic
linearize v(outp) v(outn)
wrdata startup.data v(outp) v(outn)

* from the operating point
alterparam supply_ramp=0
reset
tran 20p 43n 0 1n
linearize v(outp) v(outn)
wrdata startup_ref.data v(outp) v(outn)
.endc
.end
