* towba_amp: the drawn core with its line inductors, drain choke and port DC blocks

.include parts.spice
.include ../spice/towba_core.spice

* both lines, 100 ohm: L = Z^2 C with about 124 fF a tap
* half sections at the line ends and on both sides of the middle, where the ports sit
.subckt towba_lines GTL GL3 GL2 GL1 GM GR1 GR2 GR3 GTR DTL DL3 DL2 DL1 DM DR1 DR2 DR3 DTR

* gate line
XLG1 GTL GL3 line_inductor l=0.6n
XLG2 GL3 GL2 line_inductor l=1.2n
XLG3 GL2 GL1 line_inductor l=1.2n
XLG4 GL1 GM line_inductor l=0.6n
XLG5 GM GR1 line_inductor l=0.6n
XLG6 GR1 GR2 line_inductor l=1.2n
XLG7 GR2 GR3 line_inductor l=1.2n
XLG8 GR3 GTR line_inductor l=0.6n

* drain line
XLD1 DTL DL3 line_inductor l=0.6n
XLD2 DL3 DL2 line_inductor l=1.2n
XLD3 DL2 DL1 line_inductor l=1.2n
XLD4 DL1 DM line_inductor l=0.6n
XLD5 DM DR1 line_inductor l=0.6n
XLD6 DR1 DR2 line_inductor l=1.2n
XLD7 DR2 DR3 line_inductor l=1.2n
XLD8 DR3 DTR line_inductor l=0.6n
.ends towba_lines

.subckt towba_amp IN OUT IREF EN GLO VDD VSS
XCORE IREF EN GLO GTL GL3 GL2 GL1 GR1 GR2 GR3 GTR DTL DL3 DL2 DL1 DR1 DR2 DR3 DTR VDD VSS towba_core
XLINES GTL GL3 GL2 GL1 GM GR1 GR2 GR3 GTR DTL DL3 DL2 DL1 DM DR1 DR2 DR3 DTR towba_lines

* ports at the middle of both lines
XBIN IN GM dc_block
XBOUT DM OUT dc_block
XCHOKE VDD DM rf_choke
.ends towba_amp
