TOWBA S-parameters, 10 MHz to 20 GHz

.include towba_amp.spice
.param vdd=1.8

* supply, and the 1.15 mA reference returned to VDD so that power counts it
VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m

XDUT in out iref vdd glo vdd 0 towba_amp

* 50-ohm ports
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
op
let op_supply_ma = -i(vdd)*1000
let op_power_mw = op_supply_ma*v(vdd)
let op_iref_headroom = v(vdd) - v(iref)
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc1_mid)
let op_drain_middle = v(xdut.dm)
let op_drain_end = v(xdut.dl3)
print op_supply_ma op_power_mw op_iref_headroom op_vb op_vcas op_mid op_drain_middle op_drain_end

sp dec 40 10meg 25g
wrs2p towba.s2p
.endc
