* a gm2 whose common-mode sensing pair is drawn in two fingers a side, beside a load on each output
.subckt gm2 O1P O1N OUTP OUTN NCM VDD VSS
XM1 OUTN O1P VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1
XM3 OUTN PL VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=7
XMF1A PCX OUTP CD1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMF1B PCX OUTP CD1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMF3A PCX OUTN CD3 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XMF3B PCX OUTN CD3 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XRF1 CD1 CF1 VSS sky130_fd_pr__res_high_po w=0.35 l=560
CW OUTP VSS 2f
.ends gm2
