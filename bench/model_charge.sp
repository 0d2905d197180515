misbal model: terminal capacitances of unit devices
* ----------------------------------------------------------------------------
* model_charge.sp : unit device charges for the error model
* ----------------------------------------------------------------------------
* A template of the model bench, which fills the fields in braces. Each
* device is one finger at the chain's node voltages at code 16, with vx, vy
* and vz added to the terminals that the chain moves. The imaginary part of
* each recorded terminal current, over omega, is that terminal's
* capacitance to the driven axis, junctions and overlaps included.
.include {header}
vx x 0 dc 0 ac 0
vy y 0 dc 0 ac 0
vz z 0 dc 0 ac 0

{devices}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

{runs}
.endc
.end
