* chop_tg: chopper quad of four transmission gates with half-size dummies on the capacitor side.
* P1 (P1 high, P1B low): A-Y and B-Z conduct.  P2 (P2 high, P2B low): A-Z and B-Y conduct.
* A/B face the low-impedance side (electrodes through 100k, OUT, R_hp); Y/Z face the capacitors.
* Y and Z see the same devices in the same order (one main TG of each phase and its dummies), so the
* injected charge is common-mode by construction; what is left is its voltage dependence and mismatch.
*
* Sizes: nfet W=8 L=0.15. At ss_cold (1.62 V, -40 C) the pfet is nearly off at mid-rail and the nfet
* carries the gate: W=8 gives R_on = 13.5 kOhm at 0.81 V against the 20 kOhm budget (W=6 gave 19.7k, no
* margin; W=2 gave 107k). pfet W=4 (half the nfet) covers the upper rail with the same charge scale.
* Dummies are half-size (the main channel charge splits about half to each side), drain and source on
* Y/Z, gated by the complement of the main device's gate so they take back charge on the same edge.
* Every MOSFET carries ad/as = 0.29*W um^2, pd/ps = 2*(W+0.29) um (one finger).

.subckt chop_tg A B Y Z P1 P1B P2 P2B VDD VSS

* ---- phase 1: A-Y, B-Z ----
* main TG A-Y: nfet W=8 carries mid-rail at ss_cold, pfet W=4 the top
XMN1 A P1 Y VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1 A P1B Y VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* main TG B-Z: same as A-Y
XMN2 B P1 Z VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 B P1B Z VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- phase 2: A-Z, B-Y ----
XMN3 A P2 Z VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 A P2B Z VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 B P2 Y VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 B P2B Y VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- dummies on Y: half size, complement gates (take back the charge of XMN1/XMP1 and XMN4/XMP4) ----
XDN1Y Y P1B Y VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP1Y Y P1 Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2Y Y P2B Y VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP2Y Y P2 Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- dummies on Z: mirror of Y (take back the charge of XMN2/XMP2 and XMN3/XMP3) ----
XDN1Z Z P1B Z VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP1Z Z P1 Z VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2Z Z P2B Z VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP2Z Z P2 Z VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends chop_tg
