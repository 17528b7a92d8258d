* towba_cell: cascode gain cell of the distributed amplifier

.subckt towba_cell G D VCAS VST VDD VSS

* common source: 40 fingers of 2 um at 5.75 mA
* 25 mS at ss_hot covers the low terminations there; wider devices cut off sooner under the 0.22 V gate
* swing of the compression test (44 fingers read 0.92 dB at ff_cold); the 2 um finger is the mirror's unit
XCS MID G VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40
+ ad=12 as=12.6 pd=92 ps=96.6

* common gate: low-vt at 2.5 times the CS width, 5 um fingers drawn as two rows of 20
* its low vgs keeps VCAS low at 1.71 V, and MID dips little at the current peaks
* the wide finger cuts the extracted devices; its gate poly adds 5.3 ohm to the damping below
XCG D CG MID VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40
+ ad=30 as=33 pd=212 ps=233.2

* cascode gate: fed through 1.2 kohm, held by 2 pF returned through 8 ohm
* the series resistor damps the decoupling's resonance with its wiring, estimated at 0.5 nH; much more leaves the gate
* loose at 20 GHz: at 50 ohm mu fell below 1 at ff_cold, and at 30 ohm the antiphase kick rang on near 24 GHz
XRF VCAS CG VSS sky130_fd_pr__res_high_po_1p41 l=4.11
XCD CG DAMP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* the damping is drawn as two 8.75 x 0.8 um halves with 100 poly contacts an end in all: 2.2 ohm of body and
* 5.9 ohm of contacts and heads (resistance extraction), so 8.1 ohm in silicon; a 5 x 0.8 um resistor with one
* contact row an end is about 38 ohm. The cascode's gate poly, which no model or extraction shows, adds
* 48.2 ohm/sq x 5 um / (12 x 0.15 um x 40) = 3.3 ohm and its 80 licons 1.9 ohm: 13.4 ohm in series with the
* decoupling, against 19 ohm shown stable. r carries all but the body, so schematic runs see the 13.4 ohm;
* Magic writes no r, so capacitance-only runs see the body alone.
XRD DAMP VSS sky130_fd_pr__res_generic_po w=17.5 l=0.8 r=11.2

* low-gain steering: the cascode's own low-vt 5 um finger at 2.5 times its width, drain on VDD
* with its gate at VCAS both share MID at one current density: 20 log 3.5 = 10.9 dB, and the cascode's
* output resistance, no longer multiplied up by a high-impedance MID, loads the drain line for the rest:
* 11.4-13.0 dB over the locked corners (three times read 12.3-13.9); gate at VSS, off, its junction on MID
* drawn as two rows of 50, each ending on source strips
* its source junctions load MID: MID's pole falls from 44 GHz (a copy of the cell without it) to 22 GHz
* with it off and 29 GHz on (benches/mid_pole.spice, schematic, tt), above the 10 GHz the margins need
XST VDD SG MID VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=0.15 nf=100
+ ad=75 as=78 pd=530 ps=551.2

* steering gate: fed from VST through 1.2 kohm, held by its own decoupling through a damping resistor
* drawn as XRD; its 100 gate fingers add 1.3 ohm of poly and 0.8 ohm of licons, 10.2 ohm in all
XRFS VST SG VSS sky130_fd_pr__res_high_po_1p41 l=4.11
XCDS SG DAMPS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRDS DAMPS VSS sky130_fd_pr__res_generic_po w=17.5 l=0.8 r=8.0

.ends towba_cell
