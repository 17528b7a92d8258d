* towba_bias: cascode mirror, VB from the reference current and VCAS between VB and the supply

.subckt towba_bias IREF EN GLO VB VCAS VST VDD VSS

* fixed reference: IREF is 1.15 mA at every corner, eight CS fingers' worth
* a PTAT one (I x T / 300.15 K) gave ss_hot only 0.4 dB more S21, since the devices are velocity-saturated,
* and cut the cold corners' current by a fifth, which took their compression from 0.74-0.81 dB to 1.02 dB

* replica: eight fingers of the cells' own 2 x 0.15 um, so each cell of 40 carries 5 x IREF
* one finger gave a 6 % sigma of supply current over mismatch; eight bring it to 1.6 % on the extracted core
* the reference flows straight into its gate, so the pin sits a vgs above ground and keeps 0.6 V of headroom
XMR X IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9

* replica's cascode, low-vt like the CG, on the cells' own VCAS so that X follows their MID
* 28 fingers, below the CG's density: the smaller vgs makes up for the drain-induced barrier lowering
* that the CG sees at its 1.2 V higher drain
XMRC IREF VCAS X VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=28
+ ad=8.12 as=8.7 pd=64.12 ps=68.7

* VCAS = 0.4 VB + 0.6 VDD, so MID rises with the supply
* the drain line sits at VDD, so the cascode's peak drain-source falls by what MID gains: at ff_cold it read
* 2.02 V with VCAS at VB + 0.26 V, and the trough margin at 1.71 V allowed no more than this share
* 80 kohm takes 11 uA into the replica; 40 kohm cost 0.6 mW of cell current
XRA IREF VCAS VSS sky130_fd_pr__res_high_po_0p35 l=51
XRB VCAS DIVIDER VSS sky130_fd_pr__res_high_po_0p35 l=33.7

* divider cut: about 100 ohm, 0.3 % of XRB; at 0.15 um it would leak 3 uA at ff and 85 C
* the 0.5 pF holds DIVIDER when OFF falls: the cut's gate-drain capacitance alone took it 0.4 V below ground
XMS DIVIDER OFF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=40
+ ad=12 as=12.6 pd=92 ps=96.6
XCDV VSS DIVIDER sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* VB through 104 ohm: the reference charges VB's 80 pF and, through the gate terminations, the input's
* 1 nF block in about 1 us, and the replica stops it at its own level; 1.2 kohm took 4 us
* the noise figure at 100 MHz moves by 0.01 dB, since the filter's corner stays far below the band
XRVB IREF VB VSS sky130_fd_pr__res_high_po_5p73 l=0.8

* inverter, at the lengths of the rows it shares with the pull-down and the cut
XMIN OFF EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6
XMIP OFF EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6

* the replica's gate to ground, VB after it and VCAS behind VB through XRA, so the cells turn off at their
* gates, over about 0.5 us, while the cascodes still hold MID under the drive. A stronger pull-down steepens
* the drain current's fall, and a VCAS pull-down of its own collapsed MID under a swinging drain
XMPR IREF OFF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6

* low-gain steering gate VST: VCAS when GLO and EN are high, else VSS
* hold: a NAND of GLO and EN, high while the steering devices are to stay off
XGN1 HOLD GLO GS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6
XGN2 GS EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6
XGP1 HOLD GLO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6
XGP2 HOLD EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6

* steering gate VST: a second divider, drawn as XRA and XRB, between the same IREF node and the supply
* with both ends switched, so VST sits at VCAS to a few mV at every corner and follows VDD as VCAS does.
* A switch from VCAS itself would share the cells' 12 pF of cascode decoupling with the six steering gates'
* 14 pF: VCAS would fall by half and recover in about a microsecond through the divider.
* The gates charge through the divider's 4.4 kohm, tau about 60 ns; the drain-line current then changes over
* 255 ns (10-90 %) as GLO rises and 103 ns as it falls (glo_change, schematic, ff_cold).
XSN STEER HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6
XSP STEER HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6
* lower end: a transmission gate, both halves low-vt, since IREF sits 1 V up: a plain nfet's body effect
* left it off at ss_cold, with VST 0.26 V above VCAS; the divider's 44 uA must cross it in a few mV
XSI IREF STEER STI VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=10
+ ad=3 as=3.6 pd=23 ps=27.6
XSIP IREF HOLD STI VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=20
+ ad=6 as=6.6 pd=46 ps=50.6
* four strips each of XRA and XRB in parallel: the same ratio, and a quarter of the time constant, so that
* the gain settles within a microsecond; a single pair took 2 us
XRA2A STI VST VSS sky130_fd_pr__res_high_po_0p35 l=51
XRA2B STI VST VSS sky130_fd_pr__res_high_po_0p35 l=51
XRA2C STI VST VSS sky130_fd_pr__res_high_po_0p35 l=51
XRA2D STI VST VSS sky130_fd_pr__res_high_po_0p35 l=51
XRB2A VST DIVST VSS sky130_fd_pr__res_high_po_0p35 l=33.7
XRB2B VST DIVST VSS sky130_fd_pr__res_high_po_0p35 l=33.7
XRB2C VST DIVST VSS sky130_fd_pr__res_high_po_0p35 l=33.7
XRB2D VST DIVST VSS sky130_fd_pr__res_high_po_0p35 l=33.7
* upper end: half the cut's width, about 200 ohm, 3 % of the four XRB2 strips
XSS DIVST HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=20
+ ad=6 as=6.6 pd=46 ps=50.6

* pull-down, weak: the steering current dies in VST's first 0.3 V of fall, which at l = 2 took 43 ns
XPD VST HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1
+ ad=0.3 as=0.3 pd=2.6 ps=2.6

.ends towba_bias
