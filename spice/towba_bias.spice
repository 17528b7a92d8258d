* towba_bias: cascode mirror, VB from the reference current and VCAS between VB and the supply

.subckt towba_bias IREF EN GLO VB VCAS VST DIVIDER VDD VSS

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

* replica's steering device: low-vt, 70 fingers, 2.5 times XMRC as each cell's 100 steering fingers are 2.5 times
* its 40 cascode fingers, gate on VST. In low gain the steering devices lift the cells' MID (81 mV on the
* extracted core) and with it their drain current through the CS devices' output conductance; XMRS lifts X as
* much, so the replica mirrors the cells in both modes: without it low gain drew 1.1 mA more than high gain
XMRS IREF VST X VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=70
+ ad=20.3 as=20.88 pd=160.3 ps=164.88

* VCAS = 0.4 VB + 0.6 VDD, so MID rises with the supply
* the drain line sits at VDD, so the cascode's peak drain-source falls by what MID gains: at ff_cold it read
* 2.02 V with VCAS at VB + 0.26 V, and the trough margin at 1.71 V allowed no more than this share
* 80 kohm takes 11 uA into the replica; 40 kohm cost 0.6 mW of cell current
XRA IREF VCAS VSS sky130_fd_pr__res_high_po_0p35 l=51
XRB VCAS DIVIDER VSS sky130_fd_pr__res_high_po_0p35 l=33.7

* divider cut: about 100 ohm, 0.3 % of XRB; at 0.15 um it would leak 3 uA at ff and 85 C
* DIVIDER is a port, held in power-down by the core's XCDV
XMS DIVIDER OFF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=40
+ ad=12 as=12.6 pd=92 ps=96.6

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
* STEER: HOLD inverted, high while the follower below is to run
XSN STEER HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6
XSP STEER HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1
+ ad=0.6 as=0.6 pd=4.6 ps=4.6

* steering gate VST: a follower of VCAS, a five-device amplifier on while STEER is high, so that VST sits at VCAS
* to a few mV at every corner and follows it as it moves. A divider of its own, as XRA over XRB, held VST at
* VCAS's level but not at its pace: VCAS settles through the divider and its 22 pF in about 0.6 us at ss_cold,
* the divider's VST in 60 ns, and an enable straight into low gain ran past 2.9 us while the two met (E3).
* Returned into IREF, that divider's 44 uA was also mirrored thirty-fold into the cells (E2); the follower's
* tail returns to VSS.
* input pair, 1 um long for gain and matching (VST's sigma 1.8 mV over 12 samples, schematic, tt); the VCAS side
* has nine fingers to the feedback side's eight, which cancels the offset the mirror's unequal drain voltages
* set (VST within -6.9 to +0.7 mV of VCAS over the four corners, gain_step, schematic; -12 to -5 mV with
* eight a side)
XOP1 D1 VCAS TAIL VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9
+ ad=2.61 as=2.9 pd=21.48 ps=23.8
XOP2 VST VST TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8
+ ad=2.32 as=2.61 pd=18.32 ps=21.48
* mirror, low-vt and wide, since VST sits within 0.27 V of VDD at ss_cold, 1.71 V
XOP3 D1 D1 VDDO VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8
+ ad=4.64 as=5.8 pd=36.32 ps=45.4
XOP4 VST D1 VDDO VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8
+ ad=4.64 as=5.8 pd=36.32 ps=45.4
* tail: about 5 kohm from VCAS less a vgs, about 100 uA, so that VST slews at 7 V/us and keeps up with VCAS
* from the first 0.4 us of an enable; at 20 kohm VST sat 0.76 V under VCAS 1 us after EN, and the enable took
* 2.26 us (ss_cold, schematic)
XRT TAIL TSW VSS sky130_fd_pr__res_high_po_0p35 l=4.7
XOS TSW STEER VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* upper cut: the mirror's supply, 40 fingers as XMS, about 100 ohm, 10 mV at the tail's current. Its gate is
* also HOLD's load: GLO's 1 ns edge kicks HOLD through the NAND's gate-drain capacitance, and with only the
* inverter and the pull-down on HOLD the kick took XSP's gate-source to 1.99 V (GLO falling, ff_cold, extracted)
XOC VDDO HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=40
+ ad=12 as=12.6 pd=92 ps=96.6

* pull-down, weak, alone once the follower's tail is cut: the steering current dies in VST's first 0.3 V of
* fall, which at l = 2 took 43 ns
XPD VST HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1
+ ad=0.3 as=0.3 pd=2.6 ps=2.6

.ends towba_bias
