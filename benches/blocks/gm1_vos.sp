* gm1 input offset under mismatch: tt, 1.8 V, 27 C, 100 fixed-seed samples (run with ngspice -D ngbehavior=hsa -D ng_nomodcheck -b)
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
.include gm1_fixture.sp

.control
set num_threads=1
* the DC feedback of the fixture holds GP - GN at minus the input offset
let samples = 100
let vos = vector(samples)
let sample = 0
dowhile sample < samples
  setseed $&sample
  if sample > 0
    mc_source
  end
  op
  let vos[sample] = v(gn) - v(gp)
  let sample = sample + 1
  destroy op1
end
let mean = 1000 * mean(vos)
let sigma = 1000 * sqrt(mean((vos - mean(vos))^2) * samples / (samples - 1))
print vos
echo "vos_mean_mv = $&mean"
echo "vos_sigma_mv = $&sigma"
.endc
.end
