* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.temp 27
