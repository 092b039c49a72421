* rrl DC under mismatch: tt_mm, 1.8 V, 27 C; the seed on the .option line (run once per seed)
.param vdd=1.8 vfold=0.45
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.temp 27
.include rrl_dc_body.sp
.end
