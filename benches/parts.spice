* bench parts: line inductors, RF choke and DC blocks, outside the drawn core

* line inductor, Q = 10 at 2 GHz
* the loss is a fixed series resistor, 2 pi 2 GHz L / 10, so it also drops the drain current at DC
.subckt line_inductor A B l=1.2n
L1 A N {l}
R1 N B {2*3.141592653589793*2e9*l/10}
.ends line_inductor

* drain RF choke, 220 nH with 0.5 ohm
* 138 ohm at 100 MHz keeps S22 near -15 dB there; a smaller choke settles faster but fails S22 at the band edge
.subckt rf_choke A B
L1 A N 220n
R1 N B 0.5
.ends rf_choke

* port DC block, 1 nF
.subckt dc_block A B
C1 A B 1n
.ends dc_block
