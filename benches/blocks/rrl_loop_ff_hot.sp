* rrl loop: ff, 1.98 V, 85 C, res and cap low
.param vdd=1.98 vfold=0.45 ios=100n rx=1.28meg
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.temp 85
.include rrl_loop_body.sp
.end
