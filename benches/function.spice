TOWBA whole amplifier in a transient, tones at 0.1, 1 and 3 GHz together

.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m

XDUT in out iref vdd glo vdd 0 towba_amp

* three small tones in series behind 50 ohm, 10 mV peak each open-circuit
* the 10 ns window holds 1, 10 and 30 whole periods
VT1 src t1 dc 0 sin(0 10m 100meg)
VT2 t1 t2 dc 0 sin(0 10m 1g)
VT3 t2 0 dc 0 sin(0 10m 3g)
RS src in 50
RL out 0 50

.save v(src) v(out) v(vdd) i(vdd) v(iref) v(xdut.xcore.vb) v(xdut.xcore.vcas) v(xdut.xcore.xc1_mid) v(xdut.dm)

.control
op
let op_supply_ma = -i(vdd)*1000
let op_iref_headroom = v(vdd) - v(iref)
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc1_mid)
let op_drain_middle = v(xdut.dm)
print op_supply_ma op_iref_headroom op_vb op_vcas op_mid op_drain_middle

* 30 ns of pre-roll lets the choke (8.8 ns) settle before the window
tran 5p 40n 0 5p
let vinc = v(src)/2
let supply_mw = -v(vdd)*i(vdd)*1000
meas tran power_mw avg supply_mw from=30n to=40n
set wr_vecnames
set wr_singlescale
wrdata tran.txt vinc v(out)
.endc
