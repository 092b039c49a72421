* rrl loop: ss, 1.62 V, 85 C, res and cap high
.param vdd=1.62 vfold=0.45 ios=100n rx=1.28meg
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.temp 85
.include rrl_loop_body.sp
.end
