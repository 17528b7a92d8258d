TOWBA antiphase kick: left and right halves driven against each other

* the ports sit on the symmetry axis, so S-parameters and the other benches never excite this mode
.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m

XCORE iref vdd glo gtl gl3 gl2 gl1 gr1 gr2 gr3 gtr dtl dl3 dl2 dl1 dr1 dr2 dr3 dtr vdd 0 towba_core
XLINES gtl gl3 gl2 gl1 gm gr1 gr2 gr3 gtr dtl dl3 dl2 dl1 dm dr1 dr2 dr3 dtr towba_lines
XBIN in gm dc_block
XBOUT dm out dc_block
XCHOKE vdd dm rf_choke
RS in 0 50
RL out 0 50

* 5 fC into every tap, left in and right out, 100 ps after the start
IKGL1 0 gl1 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKGL2 0 gl2 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKGL3 0 gl3 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKDL1 0 dl1 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKDL2 0 dl2 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKDL3 0 dl3 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKGR1 gr1 0 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKGR2 gr2 0 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKGR3 gr3 0 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKDR1 dr1 0 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKDR2 dr2 0 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)
IKDR3 dr3 0 dc 0 pulse(0 0.25m 100p 10p 10p 10p 1)

.save v(gl1) v(gr1) v(gl3) v(gr3) v(dl1) v(dr1) v(dl3) v(dr3) v(xcore.vb) v(xcore.vcas) i(vdd)

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xcore.vb)
let op_vcas = v(xcore.vcas)
print op_supply_ma op_vb op_vcas

* the ringing must die: the last 2 ns against the first 2 ns after the kick, on the largest tap difference
tran 2p 10n 0 2p
let gate_odd = abs(v(gl1) - v(gr1)) + abs(v(gl3) - v(gr3))
let drain_odd = abs(v(dl1) - v(dr1)) + abs(v(dl3) - v(dr3))
let odd = gate_odd + drain_odd
meas tran kick_early max odd from=0.1n to=2.1n
meas tran kick_late max odd from=8n to=10n
let antiphase_ring_ratio = kick_late/kick_early
print antiphase_ring_ratio
.endc
