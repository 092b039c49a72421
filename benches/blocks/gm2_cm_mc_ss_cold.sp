* OUT's and O1's common mode of gm1 + gm2 under mismatch: ss, 1.62 V, -40 C, 30 fixed-seed samples (run with ngspice -D ngbehavior=hsa -D ng_nomodcheck -b)
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40
.param vdd=1.62
.include gm1_fixture.sp

.control
set num_threads=1
let samples = 30
let ocm = vector(samples)
let o1cm = vector(samples)
let icm = vector(samples)
let sample = 0
dowhile sample < samples
  setseed $&sample
  if sample > 0
    mc_source
  end
  op
  let ocm[sample] = (v(outp) + v(outn))/2 - v(xgm2.vcm2)
  let o1cm[sample] = (v(o1p) + v(o1n))/2
  let icm[sample] = @m.xgm2.xmf9.msky130_fd_pr__pfet_01v8[id]
  let sample = sample + 1
  destroy op1
end
let m = 1000 * mean(ocm)
let s = 1000 * sqrt(mean((ocm - mean(ocm))^2) * samples / (samples - 1))
print ocm o1cm icm
echo "ocm_mean_mv = $&m"
echo "ocm_sigma_mv = $&s"
.endc
.end
