TOWBA supply current in power-down, at the end of a transient after EN falls

.include towba_amp.spice
.param vdd=1.8

* gear: trapezoidal integration rings in the line inductors at the long steps of the settled tail
.options method=gear

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}

* EN falls at 20 ns through 1 kohm with a 1 ns edge; the reference follows it over 10 ns
VEN ensrc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
REN ensrc en 1k
IREF vdd iref pwl(0 1.15m 20n 1.15m 30n 0)

XDUT in out iref en glo vdd 0 towba_amp
RS in 0 50
RL out 0 50

.save i(vdd) v(xdut.xcore.vb) v(xdut.xcore.vcas) v(xdut.xcore.xc3_mid)

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
print op_supply_ma op_vb op_vcas

* VB leaves through XRVB and the pull-down, and VCAS through XRA behind it, over a few microseconds
tran 10n 20u 0 100n
let supply_ua = -i(vdd)*1e6
meas tran off_supply_ua avg supply_ua from=19u to=20u
meas tran off_supply_5us_earlier_ua avg supply_ua from=14u to=15u
meas tran off_vb find v(xdut.xcore.vb) at=20u
meas tran off_vcas find v(xdut.xcore.vcas) at=20u
meas tran off_mid find v(xdut.xcore.xc3_mid) at=20u
.endc
