misbal model: cascodes on a grid of gate, source and drain
* ----------------------------------------------------------------------------
* model_grid.sp : cascode grids for the error model
* ----------------------------------------------------------------------------
* A template of the model bench, which fills the fields in braces. Each
* cascode is one finger biased at the chain's node voltages at code 16,
* with vx, vy and vz added to its gate, source and drain.
.include {header}
vx x 0 dc 0
vy y 0 dc 0
vz z 0 dc 0

{devices}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

{sweeps}
.endc
.end
