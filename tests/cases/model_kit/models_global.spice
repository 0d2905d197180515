* test case: matching constants in the layout of the kit's global models
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  poly resistor
