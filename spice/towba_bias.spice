* towba_bias: cascode mirror, VB from the reference current and VCAS between VB and the supply

.subckt towba_bias IREF EN VB VCAS VDD VSS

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

.ends towba_bias
