TOWBA gain against drive at 2 GHz

.include towba_amp.spice
.param vdd=1.8

* available input power, set for each run
.param pavail_dbm=-3

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m

XDUT in out iref vdd glo vdd 0 towba_amp

* peak open-circuit voltage behind 50 ohm: P = V^2 / (8 R)
VS src 0 dc 0 ac 1 sin(0 {sqrt(8*50*1e-3*pwr(10, pavail_dbm/10))} 2g)
RS src in 50
RL out 0 50

.save v(src) v(out) v(xdut.dm) v(xdut.dl1) v(xdut.xcore.xc3_mid) v(xdut.xcore.vb) v(xdut.xcore.vcas) i(vdd)

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc3_mid)
let op_drain_middle = v(xdut.dm)
print op_supply_ma op_vb op_vcas op_mid op_drain_middle

* small-signal gain, the same ratio as the transient's
ac lin 1 2g 2g
let gss = mag(v(out)/(v(src)/2))
set wr_vecnames
set wr_singlescale
wrdata ac.txt gss

* one transient, as the compression bench; the post step takes the last 16 whole cycles, 14 to 22 ns;
* a 4 ps step is 125 points a cycle at 2 GHz and 25 at its fifth harmonic
tran 4p 22n 0 4p
let vinc = v(src)/2
let cg_vds = v(xdut.dl1) - v(xdut.xcore.xc3_mid)
meas tran cs_vds_min min v(xdut.xcore.xc3_mid) from=14n to=22n
meas tran cg_vds_min min cg_vds from=14n to=22n
meas tran drain_min min v(xdut.dl1) from=14n to=22n
wrdata tran.txt vinc v(out) v(xdut.dm)
.endc
