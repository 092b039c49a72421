* gm1 + gm2 + bias, choppers held in P1, loaded as in the chip (included by gm1_op_*.sp and gm1_vos.sp)

.include ../../cells/bias.spice
.include ../../cells/gm1.spice
.include ../../cells/gm2.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 1u
VPD pd 0 0
XBIAS ibias pd nbias pbias vcmi vcmo vdd 0 bias

* GATES
* VCMI plus a differential DC feedback of 1/100 from OUT, the DC servo that the DSL closes in the chip
EGP gp vcmi outp outn 0.005
EGN gn vcmi outn outp 0.005

* CHOPPERS HELD IN P1
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}

XGM1 gp gn o1p o1n fp fn ncm p1 p1b p2 p2b nbias pd vdd 0 gm1
XGM2 o1p o1n outp outn ncm nbias pd vdd 0 gm2

* LOADS
* Gm3's PMOS drains source about 0.2 uA into each fold node; 5 pF and 30 fF of wire on each output
IG3P 0 fp 0.2u
IG3N 0 fn 0.2u
CLP outp 0 5.03p
CLN outn 0 5.03p
