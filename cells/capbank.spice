* capbank: Commuta's capacitor array, cap_mim_m3_1 (2 fF/um^2), unit 100 fF (w = l = 6.92 um, the
* model adds 0.15 um to each side). Top plates (c0, first pin) face the input side, bottom plates sit
* on the virtual ground GP/GN, where their larger substrate capacitance does no harm to the input
* impedance (architecture: input impedance, design-review R5).
*   Cin = 100 units a side (10 pF): gain Cin/Cfb = 100 (40 dB); input impedance 1/(2 fch Cin) - Rs
*   Cfb = 1 unit a side (100 fF)
*   Chp = 10 units a side (1 pF): the DC servo's capacitors
* In this schematic each array is one device of the array's total area (same capacitance and the
* same mismatch of the total as the unit array); the drawn core places the units in common centroid
* with a dummy ring (not drawn yet).
* Estimated parasitics (not kit devices: wire and plate estimates for the schematic): 50 fF on each
* Cin top plate (routing to CHin), 170 fF on each gate node (the Cin bottom plate, m3 over substrate,
* about 5000 um^2 at 0.034 fF/um^2), 0.5 fF of wire across each Cfb.
.subckt capbank TINP TINN TFBP TFBN THPP THPN GP GN VSS
XCINP TINP GP sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCINN TINN GN sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCFBP TFBP GP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFBN TFBN GN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCHPP THPP GP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCHPN THPN GN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* estimated wire and plate loads
CWTP TINP VSS 50f
CWTN TINN VSS 50f
CWGP GP VSS 170f
CWGN GN VSS 170f
CWFP TFBP GP 0.5f
CWFN TFBN GN 0.5f
.ends capbank
