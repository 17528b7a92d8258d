TOWBA two tones 10 MHz apart at 1 GHz, each at pavail_dbm available from 50 ohm

.include towba_amp.spice
.param vdd=1.8

* available power a tone, set for each run
.param pavail_dbm=-25

* the intermodulation products lie 57 to 68 dB under the tones; 1e-6 with 5 ps steps moves OIP3 0.04 dB
.options reltol=1e-5

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m

XDUT in out iref vdd glo vdd 0 towba_amp

* 995 and 1005 MHz in series behind 50 ohm; peak open-circuit voltage P = V^2 / (8 R)
VT1 src t1 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pavail_dbm/10))} 995meg)
VT2 t1 0 dc 0 sin(0 {sqrt(8*50*1e-3*pwr(10, pavail_dbm/10))} 1005meg)
RS src in 50
RL out 0 50

.save v(out) v(xdut.dm) v(xdut.xcore.xc3_mid) v(xdut.xcore.vb) v(xdut.xcore.vcas) i(vdd)

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc3_mid)
let op_drain_middle = v(xdut.dm)
print op_supply_ma op_vb op_vcas op_mid op_drain_middle

* 40 ns for the choke (8.8 ns) to settle, then 200 ns: whole periods of both tones and both products
tran 10p 240n 35n 10p
set wr_vecnames
set wr_singlescale
wrdata tones.txt v(out)
.endc
