TOWBA gain compression at 2 GHz, -3 dBm available from 50 ohm

.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}
IREF vdd iref dc 150u

XDUT in out iref vdd 0 towba_amp

* -3 dBm available: 0.4472 V peak open-circuit behind 50 ohm
VS src 0 dc 0 ac 1 sin(0 0.4472 2g)
RS src in 50
RL out 0 50

* the middle taps swing most; cell 3 drives DL1
.save v(src) v(out) v(xdut.dm) v(xdut.dl1) v(xdut.xcore.xc3.mid) v(xdut.xcore.vb) v(xdut.xcore.vcas) i(vdd)
.save @m.xdut.xcore.xc3.xcs.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xc3.xcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc3.mid)
let op_drain_middle = v(xdut.dm)
print op_supply_ma op_vb op_vcas op_mid op_drain_middle

* small-signal gain, the same ratio as the transient's
ac lin 1 2g 2g
let gss = mag(v(out)/(v(src)/2))
set wr_vecnames
set wr_singlescale
wrdata ac.txt gss

* one transient; the post step takes the last 16 whole cycles, 14 to 22 ns
tran 2p 22n 0 2p
let vinc = v(src)/2
let cs_margin_v = v(xdut.xcore.xc3.mid) - @m.xdut.xcore.xc3.xcs.msky130_fd_pr__nfet_01v8[vdsat]
let cg_margin_v = v(xdut.dl1) - v(xdut.xcore.xc3.mid) - @m.xdut.xcore.xc3.xcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran cs_margin min cs_margin_v from=14n to=22n
meas tran cg_margin min cg_margin_v from=14n to=22n
meas tran drain_min min v(xdut.dl1) from=14n to=22n
wrdata tran.txt vinc v(out) v(xdut.dm)
.endc
