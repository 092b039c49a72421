* capbank: differential Cin/Cfb and the Cin top plate's parasitic, from the drawn (extracted) array
* Both gate nodes are held at 0 V through ammeters. Run 1 drives the Cin+ top plate alone (1 V at
* 10 kHz through 100 Ohm): its source current less its current into GP is the plate's parasitic.
* Run 2 drives the Cin top plates differentially (+0.5 V and -0.5 V), run 3 the Cfb top plates; the
* others sit at 0 V through 100 Ohm. The differential gate current I(GP) - I(GN) counts the cross
* couplings (a top plate of one side onto the other side's gate node) with their sign, as the
* amplifier sees them.
VDD vdd 0 {vdd}
RVSS vss 0 1
VGP gp 0 0
VGN gn 0 0
VIP sip 0 DC 0 AC {vdd/vdd}
VIN sin 0 DC 0 AC 0 180
VFP sfp 0 DC 0 AC 0
VFN sfn 0 DC 0 AC 0 180
RIP sip tinp 100
RIN sin tinn 100
RFP sfp tfbp 100
RFN sfn tfbn 100
RHP thpp 0 100
RHN thpn 0 100
xdut tinp tinn tfbp tfbn thpp thpn gp gn vss capbank
.control
ac lin 1 10k 10k
let tin_par_ff = (abs(imag(i(vip))) - abs(imag(i(vgp)))) / (2 * pi * 10e3) * 1e15
alter vip acmag=0.5
alter vin acmag=0.5
ac lin 1 10k 10k
let cin_ff = abs(imag(i(vgp) - i(vgn))) / (2 * pi * 10e3) * 1e15
alter vip acmag=0
alter vin acmag=0
alter vfp acmag=0.5
alter vfn acmag=0.5
ac lin 1 10k 10k
let cfb_ff = abs(imag(i(vgp) - i(vgn))) / (2 * pi * 10e3) * 1e15
let cin_cfb_ratio = ac2.cin_ff / cfb_ff
let tin_par_ff = ac1.tin_par_ff
print ac2.cin_ff cfb_ff cin_cfb_ratio tin_par_ff
.endc
.end
