TOWBA noise figure at 1 GHz

.include towba_amp.spice
.param vdd=1.8

* sparse solver: KLU refuses .noise
.options sparse

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m

XDUT in out iref vdd glo vdd 0 towba_amp

* noiseless source and load resistors
* the source's own noise is added at 290 K in the post step, so the figure is referred to T0 at every corner
VS src 0 dc 0 ac 1
RS src in 50 noisy=0
RL out 0 50 noisy=0

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc1_mid)
print op_supply_ma op_vb op_vcas op_mid

noise v(out) vs lin 1 1g 1g
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
