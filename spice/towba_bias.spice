* towba_bias: low-voltage cascode current mirror, VB and VCAS for the six cells

.subckt towba_bias IREF VB VCAS VDD VSS

* fixed reference: IREF is 150 uA at every corner
* a PTAT one (150 uA x T / 300.15 K) gave ss_hot only 0.4 dB more S21, since the devices are velocity-saturated,
* and cut the cold corners' current by a fifth, which took their compression from 0.74-0.81 dB to 1.02 dB

* replica of one CS finger under three CG fingers, wide-swing form
* each cell has 40 CS fingers, so it carries 40 x IREF; the cascode near the cells' density holds the replica's drain at MID
* odd nf: two source and two drain strips
XMR X IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC IREF VCAS X VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3
+ ad=1.16 as=1.16 pd=9.16 ps=9.16

* VB through 1.2 kohm: with the core's 80 pF it filters the mirror's noise above 2 MHz
XRVB IREF VB VSS sky130_fd_pr__res_high_po w=1 l=2.6

* VCAS branch current: one more CS finger at VB, turned round by a pfet mirror
* 48 fingers of 4 um bring the pfets' vdsat down to 0.1 V, so the copy keeps 0.25 V of compliance at 1.71 V
XMS P VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 P P VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=0.35 nf=48
+ ad=27.84 as=29 pd=205.92 ps=214.5
XMP2 VCAS P VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=0.35 nf=48
+ ad=27.84 as=29 pd=205.92 ps=214.5

* VCAS: the CG's gate-source voltage plus the wanted MID
* three CG fingers near the cells' current density copy the CG's vgs and body effect
* 3.5 kohm under them sets MID near 0.5 V, about 2.5 x the CS device's vdsat at its current peaks
XMV VCAS VCAS Y VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3
+ ad=1.16 as=1.16 pd=9.16 ps=9.16
XRY Y VSS VSS sky130_fd_pr__res_high_po w=1 l=10

.ends towba_bias
