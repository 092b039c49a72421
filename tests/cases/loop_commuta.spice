* the level above, for the probed copies
.subckt commuta VDD VSS OUTP OUTN
XCORE O1P O1N VDD VSS core
XGM2 O1P O1N OUTP OUTN VDD VSS gm2
.ends commuta
