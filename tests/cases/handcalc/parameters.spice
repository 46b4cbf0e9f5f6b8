* global parameters and scale of the hand capacitance tests
.option scale=1.0u
.param
+ sw_tox_ratio = {4.148e-9/4.148e-9}  ; oxide ratio of the corner
+ sw_cj_ratio = {7.408e-4/7.3802e-4}
.param sw_vth_shift = {0.0+mc_switch*agauss(0,0.01,1)}
