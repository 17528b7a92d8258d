* towba_cell: cascode gain cell of the distributed amplifier

.subckt towba_cell G D VCAS VSS

* common source: 30 fingers of 2 um at 6 mA
* gm/Id near 4.5 /V keeps the 0.22 V gate swing of the compression test short of cut-off; the finger is the mirror's unit
XCS MID G VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30
+ ad=8.7 as=9.28 pd=68.7 ps=73.28

* common gate: low-vt at twice the CS width
* its low vgs and vdsat keep VCAS within the bias branch's compliance at 1.71 V and leave the drain room to swing
XCG D CG MID VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=60
+ ad=17.4 as=17.98 pd=137.4 ps=141.98

* cascode gate: fed through 1.2 kohm, held by 2 pF returned through 100 ohm
* the series resistor damps the decoupling's resonance and keeps the gate's impedance resistive above 1 GHz
XRF VCAS CG VSS sky130_fd_pr__res_high_po w=1 l=2.6
XCD CG DAMP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRD DAMP VSS VSS sky130_fd_pr__res_high_po w=5.7 l=0.5

.ends towba_cell
