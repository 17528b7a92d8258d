TOWBA enable time: a 100 MHz tone's gain after EN rises from power-down

.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}

* EN and the reference are on at the operating point of the ac analysis, which takes dc values, and off
* at the start of the transient: EN rises at 20 ns through 1 kohm with a 1 ns edge, the reference over 10 ns
VEN ensrc 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
REN ensrc en 1k
IREF vdd iref dc 1.15m pwl(0 0 20n 0 30n 1.15m)

XDUT in out iref en glo vdd 0 towba_amp

* 10 mV peak open-circuit behind 50 ohm
VS src 0 dc 0 ac 1 sin(0 10m 100meg)
RS src in 50
RL out 0 50

.save v(src) v(out) v(en) v(xdut.xcore.vb) v(xdut.xcore.vcas) i(vdd)

.control
* on state
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
print op_supply_ma op_vb op_vcas

ac lin 1 100meg 100meg
let gss = mag(v(out)/(v(src)/2))
set wr_vecnames
set wr_singlescale
wrdata ac.txt gss

* from power-down; the post step reads the gain over each period after EN rises
* 25 points a 100 MHz period and 2.5 us, a half-microsecond past the 2 us limit: 0.4 ns and 2.5 us read the
* same enable time as 0.2 ns and 3 us, and 0.1 ns and 5 us did too (doc/peak-and-step-record.md)
tran 0.4n 2.5u 0 0.4n
let vinc = v(src)/2
let supply_ua = -i(vdd)*1e6
meas tran start_supply_ua avg supply_ua from=5n to=15n
wrdata tran.txt vinc v(out) v(en)
.endc
