* towba_bias: low-voltage cascode mirror, VB and VCAS for the six cells from the reference current alone

.subckt towba_bias IREF VB VCAS VDD VSS

* fixed reference: IREF is 1.15 mA at every corner, eight CS fingers' worth
* a PTAT one (I x T / 300.15 K) gave ss_hot only 0.4 dB more S21, since the devices are velocity-saturated,
* and cut the cold corners' current by a fifth, which took their compression from 0.74-0.81 dB to 1.02 dB
* the reference current alone sets both VB and VCAS, so VDD is not used here

* replica: eight fingers of the cells' own 2 x 0.15 um, so each cell of 40 carries 5 x IREF
* one finger gave a 6 % sigma of supply current over mismatch; eight bring it to 1.6 % on the extracted core
XMR X B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9

* replica's cascode, low-vt like the CG
* 28 fingers, below the CG's density: the smaller vgs makes up for the drain-induced barrier lowering
* that the CG sees at its 1.2 V higher drain, so X sits 0 to 50 mV under the cells' MID over the corners
XMRC B IREF X VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=28
+ ad=8.12 as=8.7 pd=64.12 ps=68.7

* VCAS = VB + IREF x 230 ohm, which holds MID near 0.52 V at typical
* MID then takes only the replica's 3 mV of mismatch; a VCAS branch loaded by a resistor turned
* every percent of its own current error into 5 mV of MID
XRC IREF B VSS sky130_fd_pr__res_high_po_5p73 l=2.8

* VB through 1.2 kohm: with the core's 80 pF it filters the mirror's noise above 2 MHz
XRVB B VB VSS sky130_fd_pr__res_high_po_1p41 l=4.11

* VCAS through 1.2 kohm into the core's 10 pF, away from the reference pin
XRVC IREF VCAS VSS sky130_fd_pr__res_high_po_1p41 l=4.11

.ends towba_bias
