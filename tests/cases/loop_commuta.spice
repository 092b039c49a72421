* the level above, for the probed copies
.subckt commuta VDD VSS OUTP OUTN
XCORE O1P O1N NCM VDD VSS core
XGM2 O1P O1N OUTP OUTN NCM VDD VSS gm2
.ends commuta
