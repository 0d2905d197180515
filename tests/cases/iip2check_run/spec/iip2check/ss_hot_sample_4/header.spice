* ss_hot sample 4
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.option seed=4
.temp 85
.param vdd=1.62
