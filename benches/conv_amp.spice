* conv_amp: the conventional reference with its 50-ohm lines, drain choke and port DC blocks

.include parts.spice
.include ../spice/conv_core.spice

.subckt conv_amp IN OUT IREF VDD VSS
XCORE IREF GT G1 G2 G3 G4 G5 G6 D1 D2 D3 D4 D5 D6 DT VDD VSS conv_core

* ports at the line ends: input at the gate line's start, output at the drain line's far end
XBIN IN GIN dc_block
XBOUT DOUT OUT dc_block
XCHOKE VDD DOUT rf_choke

* gate line, 50 ohm: L = Z^2 C with the same 124 fF taps and inductor Q
XLG0 GIN G1 line_inductor l=0.155n
XLG1 G1 G2 line_inductor l=0.31n
XLG2 G2 G3 line_inductor l=0.31n
XLG3 G3 G4 line_inductor l=0.31n
XLG4 G4 G5 line_inductor l=0.31n
XLG5 G5 G6 line_inductor l=0.31n
XLG6 G6 GT line_inductor l=0.155n

* drain line
XLD0 DT D1 line_inductor l=0.155n
XLD1 D1 D2 line_inductor l=0.31n
XLD2 D2 D3 line_inductor l=0.31n
XLD3 D3 D4 line_inductor l=0.31n
XLD4 D4 D5 line_inductor l=0.31n
XLD5 D5 D6 line_inductor l=0.31n
XLD6 D6 DOUT line_inductor l=0.155n
.ends conv_amp
