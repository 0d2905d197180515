misbal model: unit devices at the chain's operating point
* ----------------------------------------------------------------------------
* model_device.sp : unit devices for the error model
* ----------------------------------------------------------------------------
* A template of the model bench, which fills the fields in braces. Each
* device is one finger of its instance, biased at the chain's node voltages
* at code 16. Its drain current passes an ammeter whose copy (a noiseless
* CCVS) is the noise output. The sweep sources vx and vy move the terminals
* that each device names in its own lines.
.include {header}
vx x 0 dc 0 ac 1
vy y 0 dc 0

{devices}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
wrdata device_op.data {op_vectors}
destroy all

dc vx {x_start} {x_stop} {x_step} vy {y_start} {y_stop} {y_step}
wrdata device_sweep.data v(x) v(y) {sweep_vectors}
destroy all

{noise_commands}
.endc
.end
