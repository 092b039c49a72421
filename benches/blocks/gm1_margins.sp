* gm1 and gm2: operating point and saturation margins (included by gm1_op_*.sp)

.control
set num_threads=1
op
echo "NODES"
print v(vcmi) v(gp) v(xgm1.tail) v(fp) v(fn) v(o1p) v(o1n) v(outp) v(outn)
print v(xgm1.vcn) v(xgm1.vcp) v(xgm1.ns) v(ncm) v(xgm2.pcm2) v(xgm2.pl) v(xgm2.cf1) v(xgm2.vcm2)
let o1cm = (v(o1p) + v(o1n))/2
let ocm = (v(outp) + v(outn))/2
print o1cm ocm
echo "CURRENTS"
print -i(vdd)
print @m.xgm1.xmt.msky130_fd_pr__pfet_01v8[id] @m.xgm1.xms1.msky130_fd_pr__nfet_01v8[id] @m.xgm1.xmc1.msky130_fd_pr__nfet_01v8[id]
print @m.xgm1.xmsr.msky130_fd_pr__nfet_01v8[id] @m.xgm1.xmsf.msky130_fd_pr__pfet_01v8[id] @m.xgm1.xmu1.msky130_fd_pr__pfet_01v8[id]
print @m.xgm1.xms3.msky130_fd_pr__nfet_01v8[id] @m.xgm1.xmsc.msky130_fd_pr__nfet_01v8[id] @m.xgm2.xmf9.msky130_fd_pr__pfet_01v8[id] @m.xgm1.xmsi.msky130_fd_pr__pfet_01v8[id]
print @m.xgm2.xmi.msky130_fd_pr__nfet_01v8_lvt[id] v(xgm2.vi) v(xgm2.nb)
print @m.xgm1.xmp1.msky130_fd_pr__pfet_01v8[gm] @m.xgm1.xms1.msky130_fd_pr__nfet_01v8[gm] @m.xgm2.xm1.msky130_fd_pr__nfet_01v8[id]

* SATURATION MARGINS: |Vds| - |Vdsat| of every device meant to be saturated (switches, PD and
* logic devices excluded)
echo "MARGINS device vds vdsat margin"
let tightest = 9
foreach dev xgm1.xmb2 xgm1.xmt xgm1.xmp1 xgm1.xmp2 xgm1.xmsf xgm1.xmsi xgm1.xmu1 xgm1.xmu2 xgm1.xmb4 xgm1.xmb10 xgm2.xm3 xgm2.xm4 xgm2.xml xgm2.xmf7 xgm2.xmf8 xgm2.xmf9 xgm2.xma xgm2.xmac
  let vds = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vsat = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = vds - vsat
  echo "margin $dev $&vds $&vsat $&margin"
  if margin < tightest
    let tightest = margin
    set tightdev = $dev
  end
end
foreach dev xgm1.xmb1 xgm1.xms1 xgm1.xms2 xgm1.xmsr xgm1.xms3 xgm1.xms4 xgm1.xmsc xgm1.xmc1 xgm1.xmc2 xgm1.xmb9 xgm1.xmb3 xgm1.xmb6 xgm2.xm1 xgm2.xm2 xgm2.xmln xgm2.xmf5 xgm2.xmf6 xgm2.xmbd xgm2.xmb
  let vds = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vsat = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = vds - vsat
  echo "margin $dev $&vds $&vsat $&margin"
  if margin < tightest
    let tightest = margin
    set tightdev = $dev
  end
end
foreach dev xgm1.xmd1 xgm1.xmd2 xgm1.xmb5
  let vds = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vsat = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin = vds - vsat
  echo "margin $dev $&vds $&vsat $&margin"
  if margin < tightest
    let tightest = margin
    set tightdev = $dev
  end
end
foreach dev xgm2.xmf1 xgm2.xmf2 xgm2.xmf3 xgm2.xmf4 xgm2.xmi
  let vds = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let vsat = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin = vds - vsat
  echo "margin $dev $&vds $&vsat $&margin"
  if margin < tightest
    let tightest = margin
    set tightdev = $dev
  end
end
echo "tightest $tightdev $&tightest"
.endc
