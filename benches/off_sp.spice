TOWBA S-parameters in power-down, 10 MHz to 20 GHz

.include towba_amp.spice
.param vdd=1.8

* EN held low through 1 kohm, and the reference off with it
VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
VEN ensrc 0 0
REN ensrc en 1k
IREF vdd iref 0

XDUT in out iref en glo vdd 0 towba_amp

* 50-ohm ports
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
op
let op_supply_ua = -i(vdd)*1e6
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc1_mid)
print op_supply_ua op_vb op_vcas op_mid

sp dec 40 10meg 25g
wrs2p towba.s2p
.endc
