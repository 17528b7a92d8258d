TOWBA gain cell 3 in the core: output conductance at its drain tap, 100 MHz to 20 GHz

* the core with no lines: cell 3's gate hangs on the left gate termination alone (100 ohm to VB), every
* other gate on the right one, and every other drain tap on VDD
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m
XCORE iref vdd glo gtl gtl gr gr gr gr gr gr vdd vdd vdd d vdd vdd vdd vdd vdd 0 towba_core

* cell 3 drives DL1, held near its working voltage; its real admittance must stay positive
VD d 0 dc {vdd-0.05} ac 1

.control
op
let op_cell_ma = -i(vd)*1000
let op_vb = v(xcore.vb)
let op_vcas = v(xcore.vcas)
let op_mid = v(xcore.xc3_mid)
print op_cell_ma op_vb op_vcas op_mid

ac dec 40 100meg 20g
let gout_ms = -real(i(vd))*1000
meas ac cell_gout_min_ms min gout_ms
.endc
