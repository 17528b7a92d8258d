* towba_core: drawn core of the tapped-output branched distributed amplifier

.include towba_cell.spice
.include towba_bias.spice

.subckt towba_core IREF EN GLO GTL GL3 GL2 GL1 GR1 GR2 GR3 GTR DTL DL3 DL2 DL1 DR1 DR2 DR3 DTR VDD VSS

* cells, cross-connected
* gate tap k drives drain tap 4-k of its own half, so every path sees three line delays
XC1 GL1 DL3 VCAS VST VDD VSS towba_cell
XC2 GL2 DL2 VCAS VST VDD VSS towba_cell
XC3 GL3 DL1 VCAS VST VDD VSS towba_cell
XC4 GR1 DR3 VCAS VST VDD VSS towba_cell
XC5 GR2 DR2 VCAS VST VDD VSS towba_cell
XC6 GR3 DR1 VCAS VST VDD VSS towba_cell

* bias
* the replica's source is drawn on the cells' own ground, so shared ground drop does not move their current
XBIAS IREF EN GLO VB VCAS VST DIVIDER VDD VSS towba_bias
* the divider node held in power-down: the cut's gate-drain capacitance alone took it 0.4 V below ground
* as OFF falls; drawn below the VB strap, beside the bias
XCDV VSS DIVIDER sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate terminations, 100 ohm to VB
* four 400-ohm strips in parallel: the contact head makes a single 100-ohm strip too short to draw
XRGL1 GTL VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRGL2 GTL VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRGL3 GTL VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRGL4 GTL VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRGR1 GTR VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRGR2 GTR VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRGR3 GTR VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRGR4 GTR VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27

* drain terminations, 100 ohm to VDD
XRDL1 DTL VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRDL2 DTL VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRDL3 DTL VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRDL4 DTL VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRDR1 DTR VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRDR2 DTR VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRDR3 DTR VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRDR4 DTR VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27

* VB decoupling, 80 pF
* top plates on the met5 ground, so each bottom plate joins its own strap on met3
* both gate terminations return here, and the even mode doubles its reactance, so it sets S11 at 100 MHz
XCVB1 VSS VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB2 VSS VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB3 VSS VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB4 VSS VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* VCAS decoupling, 10 pF beside each cell's own
XCVC1 VSS VCAS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* VDD decoupling, 40 pF
* the drain terminations return through it, so it is the drain line's AC ground at the line ends
XCVD1 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVD2 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends towba_core
