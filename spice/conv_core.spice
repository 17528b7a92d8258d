* conv_core: conventional six-cell distributed amplifier, the reference for TOWBA (schematic only)

.include towba_cell.spice
.include towba_bias.spice

.subckt conv_core IREF GT G1 G2 G3 G4 G5 G6 D1 D2 D3 D4 D5 D6 DT VDD VSS

* cells, straight through
XC1 G1 D1 VCAS VSSC towba_cell
XC2 G2 D2 VCAS VSSC towba_cell
XC3 G3 D3 VCAS VSSC towba_cell
XC4 G4 D4 VCAS VSSC towba_cell
XC5 G5 D5 VCAS VSSC towba_cell
XC6 G6 D6 VCAS VSSC towba_cell

XBIAS IREF VB VCAS VDD VSSC towba_bias

* gate termination, 50 ohm to VB: eight 400-ohm strips
XRG1 GT VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRG2 GT VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRG3 GT VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRG4 GT VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRG5 GT VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRG6 GT VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRG7 GT VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRG8 GT VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27

* drain termination, 50 ohm to VDD
XRD1 DT VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRD2 DT VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRD3 DT VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRD4 DT VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRD5 DT VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRD6 DT VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRD7 DT VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRD8 DT VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27

* decoupling as in towba_core: VB 80 pF, VCAS 10 pF, VDD 40 pF
XCVB1 VB VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB2 VB VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB3 VB VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB4 VB VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVC1 VCAS VSSC sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCVD1 VDD VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVD2 VDD VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* drain-tap padding as in towba_core
XCP1 D1 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP2 D2 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP3 D3 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP4 D4 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP5 D5 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP6 D6 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* estimated wire loads as in towba_core
CWG1 G1 VSSC 12f
CWG2 G2 VSSC 12f
CWG3 G3 VSSC 12f
CWG4 G4 VSSC 12f
CWG5 G5 VSSC 12f
CWG6 G6 VSSC 12f
CWD1 D1 VSSC 12f
CWD2 D2 VSSC 12f
CWD3 D3 VSSC 12f
CWD4 D4 VSSC 12f
CWD5 D5 VSSC 12f
CWD6 D6 VSSC 12f
CWGT GT VSSC 6f
CWDT DT VSSC 6f
RWVSS VSSC VSS 0.03

.ends conv_core
