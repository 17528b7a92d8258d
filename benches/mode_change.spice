TOWBA mode changes at full drive: EN falling and rising with -3 dBm at 2 GHz on

.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO: high gain at 0, low gain when a run sets glo to 1.8 V
.param glo=0
VGLO glo 0 {glo}

* from power-down, EN rises at 10 ns and falls at 1.5 us, through 1 kohm with 1 ns edges; the reference
* follows it over 10 ns
VEN ensrc 0 pwl(0 0 10n 0 11n {vdd} 1.5u {vdd} 1.501u 0)
REN ensrc en 1k
IREF vdd iref pwl(0 0 10n 0 20n 1.15m 1.5u 1.15m 1.51u 0)

XDUT in out iref en glo vdd 0 towba_amp

* -3 dBm available: 0.4472 V peak open-circuit behind 50 ohm
VS src 0 dc 0 sin(0 0.4472 2g)
RS src in 50
RL out 0 50

.save v(vdd) v(en) v(iref) v(out) v(xdut.dm) v(xdut.dl1) v(xdut.dr1) v(xdut.gl3) v(xdut.gr3)
+ v(xdut.xcore.xc3_mid) v(xdut.xcore.xc6_mid) v(xdut.xcore.xc3_cg) v(xdut.xcore.xc6_cg)
+ v(xdut.xcore.vb) v(xdut.xcore.vcas) v(xdut.xcore.xbias_off) v(xdut.xcore.xbias_divider) i(vdd)

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc3_mid)
print op_supply_ma op_vb op_vcas op_mid

* the run stops 150 ns after EN falls: the drain current falls fastest in its first 50 ns, and the rest of
* the fall only lowers the stress. 30 ps a step reads the peaks within 2 mV of 2 ps
tran 30p 1.65u 0 30p

* cells 3 and 6, beside the output
let cg3_vds = v(xdut.dl1) - v(xdut.xcore.xc3_mid)
let cg6_vds = v(xdut.dr1) - v(xdut.xcore.xc6_mid)
let cg3_vgd = abs(v(xdut.dl1) - v(xdut.xcore.xc3_cg))
let cg6_vgd = abs(v(xdut.dr1) - v(xdut.xcore.xc6_cg))
let cg3_vgs = abs(v(xdut.xcore.xc3_cg) - v(xdut.xcore.xc3_mid))
let cg6_vgs = abs(v(xdut.xcore.xc6_cg) - v(xdut.xcore.xc6_mid))
let cs3_vds = abs(v(xdut.xcore.xc3_mid))
let cs6_vds = abs(v(xdut.xcore.xc6_mid))
let cs3_vgs = abs(v(xdut.gl3))
let cs6_vgs = abs(v(xdut.gr3))
let cs3_vgd = abs(v(xdut.xcore.xc3_mid) - v(xdut.gl3))
let cs6_vgd = abs(v(xdut.xcore.xc6_mid) - v(xdut.gr3))

* the divider's cut, the inverter, the replica's pull-down and the replica's cascode
let cut_vds = abs(v(vdd) - v(xdut.xcore.xbias_divider))
let cut_vgs = abs(v(vdd) - v(xdut.xcore.xbias_off))
let cut_vgd = abs(v(xdut.xcore.xbias_off) - v(xdut.xcore.xbias_divider))
let inverter_low_vds = abs(v(xdut.xcore.xbias_off))
let inverter_high_vds = abs(v(vdd) - v(xdut.xcore.xbias_off))
let inverter_vgd = abs(v(en) - v(xdut.xcore.xbias_off))
let pulldown_vds = abs(v(iref))
let pulldown_vgd = abs(v(xdut.xcore.xbias_off) - v(iref))
let replica_vgd = abs(v(xdut.xcore.vcas) - v(iref))

set peaks = ( cg3_vds cg6_vds cg3_vgd cg6_vgd cg3_vgs cg6_vgs cs3_vds cs6_vds cs3_vgs cs6_vgs cs3_vgd cs6_vgd )
set peaks = ( $peaks cut_vds cut_vgs cut_vgd inverter_low_vds inverter_high_vds inverter_vgd pulldown_vds pulldown_vgd replica_vgd )
let device_peak_v = 0
foreach probe $peaks
  meas tran {$probe}_peak max $probe
  let peak = {$probe}_peak
  if peak > device_peak_v
    let device_peak_v = peak
  end
end
print device_peak_v

* how far the enable had gone when EN fell
let supply_ma = -i(vdd)*1000
meas tran supply_before_fall_ma avg supply_ma from=1.4u to=1.5u
.endc
