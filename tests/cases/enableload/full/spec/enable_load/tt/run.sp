* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.temp 27
.param vdd=1.8
