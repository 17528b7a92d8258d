* towba_amp's place taken by a two-port of known noise parameters, at 290 K:
* 20 ohm and 3 nH in series, then 40 ohm to ground
.temp 16.85

* the nodes that the bench's operating point prints
.subckt pad_core VDD VSS
RVB VDD vb 1k noisy=0
RVB2 vb VSS 1k noisy=0
RVCAS VDD vcas 1k noisy=0
RVCAS2 vcas VSS 2k noisy=0
RMID VDD xc1_mid 1k noisy=0
RMID2 xc1_mid VSS 3k noisy=0
.ends pad_core

.subckt towba_amp IN OUT IREF EN GLO VDD VSS
XCORE VDD VSS pad_core
RREF IREF VSS 1k noisy=0
R1 IN M 20
L1 M OUT 3n
R2 OUT VSS 40
.ends towba_amp
