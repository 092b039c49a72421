* capbank: Cin/Cfb ratio and the Cin top plate's parasitic, from the drawn (extracted) array
* Each gate node is held at 0 V through an ammeter; one top plate at a time is driven with 1 V at
* 10 kHz through 100 Ohm, the others at 0 V through 100 Ohm. The current into GP gives the coupling
* capacitance of that plate to GP; the current of the driving source less it gives the plate's
* capacitance to everything else (substrate, other nets).
VDD vdd 0 {vdd}
RVSS vss 0 1
VGP gp 0 0
VGN gn 0 0
VIP sip 0 DC 0 AC {vdd/vdd}
VFP sfp 0 DC 0 AC 0
VHP shp 0 DC 0 AC 0
RIP sip tinp 100
RFP sfp tfbp 100
RHP shp thpp 100
RIN tinn 0 100
RFN tfbn 0 100
RHN thpn 0 100
xdut tinp tinn tfbp tfbn thpp thpn gp gn vss capbank
.control
ac lin 1 10k 10k
let cin_ff = abs(imag(i(vgp))) / (2 * pi * 10e3) * 1e15
let cin_src_ff = abs(imag(i(vip))) / (2 * pi * 10e3) * 1e15
alter vip acmag=0
alter vfp acmag=1
ac lin 1 10k 10k
let cfb_ff = abs(imag(i(vgp))) / (2 * pi * 10e3) * 1e15
let cin_cfb_ratio = ac1.cin_ff / cfb_ff
let tin_par_ff = ac1.cin_src_ff - ac1.cin_ff
print ac1.cin_ff cfb_ff cin_cfb_ratio tin_par_ff
.endc
.end
