TOWBA gain cell on its own: output conductance, 100 MHz to 20 GHz

.include ../spice/towba_cell.spice
.include ../spice/towba_bias.spice
.param vdd=1.8

VDD vdd 0 {vdd}
IREF vdd iref dc 150u
XBIAS iref vb vcas vdd 0 towba_bias
CVB vb 0 80p

* the gate sees the line's image impedance, two 100-ohm halves in parallel
RG vb g 50
XCELL g d vcas 0 towba_cell

* the drain held near its working voltage; its real admittance must stay positive
VD d 0 dc {vdd-0.05} ac 1

.control
op
let op_cell_ma = -i(vd)*1000
let op_vcas = v(vcas)
print op_cell_ma op_vcas

ac dec 40 100meg 20g
let gout_ms = -real(i(vd))*1000
meas ac cell_gout_min_ms min gout_ms
.endc
