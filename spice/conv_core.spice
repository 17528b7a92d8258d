* conv_core: conventional six-cell distributed amplifier, the reference for TOWBA (schematic only)

.include towba_cell.spice
.include towba_bias.spice

.subckt conv_core IREF GT G1 G2 G3 G4 G5 G6 D1 D2 D3 D4 D5 D6 DT VDD VSS

* cells, straight through
XC1 G1 D1 VCAS VST VDD VSS towba_cell
XC2 G2 D2 VCAS VST VDD VSS towba_cell
XC3 G3 D3 VCAS VST VDD VSS towba_cell
XC4 G4 D4 VCAS VST VDD VSS towba_cell
XC5 G5 D5 VCAS VST VDD VSS towba_cell
XC6 G6 D6 VCAS VST VDD VSS towba_cell

* always on
XBIAS IREF VDD VSS VB VCAS VST DIVIDER VDD VSS towba_bias
XCDV VSS DIVIDER sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate termination, 50 ohm to VB: eight 400-ohm strips
XRG1 GT VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRG2 GT VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRG3 GT VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRG4 GT VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRG5 GT VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRG6 GT VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRG7 GT VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRG8 GT VB VSS sky130_fd_pr__res_high_po_2p85 l=2.27

* drain termination, 50 ohm to VDD
XRD1 DT VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRD2 DT VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRD3 DT VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRD4 DT VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRD5 DT VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRD6 DT VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRD7 DT VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27
XRD8 DT VDD VSS sky130_fd_pr__res_high_po_2p85 l=2.27

* decoupling as in towba_core: VB 80 pF, VCAS 10 pF, VDD 40 pF, and the divider node's 0.5 pF above
XCVB1 VSS VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB2 VSS VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB3 VSS VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVB4 VSS VB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVC1 VSS VCAS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCVD1 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCVD2 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* estimated wire loads: the tap wiring measured on the drawn towba_core, whose cells these are, as the sum
* of the extracted wiring capacitance on GL1, DL1 and GTL with 5 um cascode and steering fingers
* gate taps 28 fF, drain taps 31 fF, line ends 7 fF
CWG1 G1 VSS 28f
CWG2 G2 VSS 28f
CWG3 G3 VSS 28f
CWG4 G4 VSS 28f
CWG5 G5 VSS 28f
CWG6 G6 VSS 28f
CWD1 D1 VSS 31f
CWD2 D2 VSS 31f
CWD3 D3 VSS 31f
CWD4 D4 VSS 31f
CWD5 D5 VSS 31f
CWD6 D6 VSS 31f
CWGT GT VSS 7f
CWDT DT VSS 7f
.ends conv_core
