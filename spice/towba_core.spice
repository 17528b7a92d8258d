* towba_core: drawn core of the tapped-output branched distributed amplifier

.include towba_cell.spice
.include towba_bias.spice

.subckt towba_core IREF GTL GL3 GL2 GL1 GR1 GR2 GR3 GTR DTL DL3 DL2 DL1 DR1 DR2 DR3 DTR VDD VSS

* cells, cross-connected
* gate tap k drives drain tap 4-k of its own half, so every path sees three line delays
XC1 GL1 DL3 VCAS VSSC towba_cell
XC2 GL2 DL2 VCAS VSSC towba_cell
XC3 GL3 DL1 VCAS VSSC towba_cell
XC4 GR1 DR3 VCAS VSSC towba_cell
XC5 GR2 DR2 VCAS VSSC towba_cell
XC6 GR3 DR1 VCAS VSSC towba_cell

* bias
* the replica's source returns to the cells' own ground, so shared ground drop does not move their current
XBIAS IREF VB VCAS VDD VSSC towba_bias

* gate terminations, 100 ohm to VB
* four 400-ohm strips in parallel: the contact head makes a single 100-ohm strip too short to draw
XRGL1 GTL VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRGL2 GTL VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRGL3 GTL VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRGL4 GTL VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRGR1 GTR VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRGR2 GTR VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRGR3 GTR VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRGR4 GTR VB VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27

* drain terminations, 100 ohm to VDD
XRDL1 DTL VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRDL2 DTL VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRDL3 DTL VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRDL4 DTL VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRDR1 DTR VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRDR2 DTR VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRDR3 DTR VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27
XRDR4 DTR VDD VSSC sky130_fd_pr__res_high_po w=2.85 l=2.27

* VB decoupling, 80 pF
* both gate terminations return here, and the even mode doubles its reactance, so it sets S11 at 100 MHz
XCVB1 VB VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB2 VB VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB3 VB VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB4 VB VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* VCAS decoupling, 10 pF beside each cell's own
XCVC1 VCAS VSSC sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* VDD decoupling, 40 pF
* the drain terminations return through it, so it is the drain line's AC ground at the line ends
XCVD1 VDD VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVD2 VDD VSSC sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* drain-tap padding to the gate taps' capacitance
* a cell loads its gate tap with about 112 fF and its drain tap with about 106 fF at typical
XCPL1 DL1 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCPL2 DL2 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCPL3 DL3 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCPR1 DR1 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCPR2 DR2 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCPR3 DR3 VSSC sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* estimated wire loads, until the core is drawn
* taps 12 fF each, line ends 6 fF, common ground 0.03 ohm
CWGL1 GL1 VSSC 12f
CWGL2 GL2 VSSC 12f
CWGL3 GL3 VSSC 12f
CWGR1 GR1 VSSC 12f
CWGR2 GR2 VSSC 12f
CWGR3 GR3 VSSC 12f
CWDL1 DL1 VSSC 12f
CWDL2 DL2 VSSC 12f
CWDL3 DL3 VSSC 12f
CWDR1 DR1 VSSC 12f
CWDR2 DR2 VSSC 12f
CWDR3 DR3 VSSC 12f
CWGTL GTL VSSC 6f
CWGTR GTR VSSC 6f
CWDTL DTL VSSC 6f
CWDTR DTR VSSC 6f
RWVSS VSSC VSS 0.03

.ends towba_core
