* towba_cell: cascode gain cell of the distributed amplifier

.subckt towba_cell G D VCAS VSS

* common source: 40 fingers of 2 um at 6 mA
* 25 mS at ss_hot covers the low terminations there; wider devices cut off sooner under the 0.22 V gate
* swing of the compression test (44 fingers read 0.92 dB at ff_cold); the 2 um finger is the mirror's unit
XCS MID G VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40
+ ad=11.6 as=12.18 pd=91.6 ps=96.18

* common gate: low-vt at 2.5 times the CS width
* its low vgs keeps VCAS within the bias branch's compliance at 1.71 V, and MID dips little at the current peaks;
* its drain junction alone brings the drain tap up to the gate tap's capacitance
XCG D CG MID VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=100
+ ad=29 as=29.58 pd=229 ps=233.58

* cascode gate: fed through 1.2 kohm, held by 2 pF returned through 8 ohm
* the series resistor damps the decoupling's resonance with its wiring, estimated at 0.5 nH; much more leaves the gate
* loose at 20 GHz: at 50 ohm mu fell below 1 at ff_cold, and at 30 ohm the antiphase kick rang on near 24 GHz
XRF VCAS CG VSS sky130_fd_pr__res_high_po w=1 l=2.6
XCD CG DAMP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRD DAMP VSS sky130_fd_pr__res_generic_po w=5 l=0.8

.ends towba_cell
