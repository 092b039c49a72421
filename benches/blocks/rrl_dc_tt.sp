* rrl DC: tt, 1.8 V, 27 C
.param vdd=1.8 vfold=0.45
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include rrl_dc_body.sp
.end
