TOWBA mode changes at full drive: EN rising or falling with -3 dBm at 2 GHz on

.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}

* EN from a state: rise=1 starts in power-down and raises EN at 10 ns, rise=0 starts on and lowers it at
* 150 ns, after 17 choke time constants at full drive; 1 ns edges through 1 kohm, the reference following
* over 10 ns. Each edge runs on until its stress has passed: the enable for 2.0 us, and the fall for 150 ns,
* in which the drain current falls fastest, the rest of the fall only lowering the stress. At ff_cold the
* 2 GHz swing peaks 1.65 us after EN rises, while the supply is still 10 % under its on state; from 1.9 us
* on the supply is within 4 % of it and the swing 7 mV or more under its peak, falling (a 3 us run,
* doc/peak-and-step-record.md). supply_on_ma is read over 1.9-2.0 us, 4 % under the settled supply
.param rise=1
.param edge={10n + (1 - rise)*140n}
.csparam tstop={0.3u + rise*1.7u}
.csparam settled_from={(1 - rise)*50n + rise*1.9u}
VEN ensrc 0 pwl(0 {(1 - rise)*vdd} {edge} {(1 - rise)*vdd} {edge + 1n} {rise*vdd})
REN ensrc en 1k
IREF vdd iref pwl(0 {(1 - rise)*1.15m} {edge} {(1 - rise)*1.15m} {edge + 10n} {rise*1.15m})

XDUT in out iref en glo vdd 0 towba_amp

* -3 dBm available: 0.4472 V peak open-circuit behind 50 ohm
VS src 0 dc 0 sin(0 0.4472 2g)
RS src in 50
RL out 0 50

.save v(vdd) v(en) v(iref) v(out) v(xdut.dm) v(xdut.dl1) v(xdut.dr1) v(xdut.gl3) v(xdut.gr3)
+ v(xdut.xcore.xc3_mid) v(xdut.xcore.xc6_mid) v(xdut.xcore.xc3_cg) v(xdut.xcore.xc6_cg)
+ v(xdut.xcore.vb) v(xdut.xcore.vcas) v(xdut.xcore.xbias_off) v(xdut.xcore.divider) i(vdd)

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc3_mid)
print op_supply_ma op_vb op_vcas op_mid

* 30 ps a step; the peaks are read between the samples, below
tran 30p $&tstop 0 30p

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
let cut_vds = abs(v(vdd) - v(xdut.xcore.divider))
let cut_vgs = abs(v(vdd) - v(xdut.xcore.xbias_off))
let cut_vgd = abs(v(xdut.xcore.xbias_off) - v(xdut.xcore.divider))
let inverter_low_vds = abs(v(xdut.xcore.xbias_off))
let inverter_high_vds = abs(v(vdd) - v(xdut.xcore.xbias_off))
let inverter_vgd = abs(v(en) - v(xdut.xcore.xbias_off))
let pulldown_vds = abs(v(iref))
let pulldown_vgd = abs(v(xdut.xcore.xbias_off) - v(iref))
let replica_vgd = abs(v(xdut.xcore.vcas) - v(iref))

set peaks = ( cg3_vds cg6_vds cg3_vgd cg6_vgd cg3_vgs cg6_vgs cs3_vds cs6_vds cs3_vgs cs6_vgs cs3_vgd cs6_vgd )
set peaks = ( $peaks cut_vds cut_vgs cut_vgd inverter_low_vds inverter_high_vds inverter_vgd pulldown_vds pulldown_vgd replica_vgd )
* each peak is the vertex of the parabola through the greatest sample and its two neighbours, at their own
* time points; a probe whose greatest sample ends the record keeps that sample
foreach probe $peaks
  let p = $probe
  let n = length(p)
  let k = vecmax((p eq vecmax(p))*vector(n))
  let peak = p[k]
  let tpeak = time[k]
  if k > 0
    if k < n - 1
      let h0 = time[k] - time[k-1]
      let h1 = time[k+1] - time[k]
      let d0 = (p[k] - p[k-1])/h0
      let d1 = (p[k+1] - p[k])/h1
      let curve = (d1 - d0)/(h0 + h1)
      let slope = (d0*h1 + d1*h0)/(h0 + h1)
      if curve < 0
        let peak = p[k] - slope*slope/(4*curve)
        let tpeak = time[k] - slope/(2*curve)
      end
    end
  end
  let {$probe}_peak = peak
  let {$probe}_sample = p[k]
  let {$probe}_at = tpeak
  print {$probe}_peak
end
* the device peak is the greatest vertex, with the greatest sample and the vertex's time beside it. A 30 ps
* step's samples can lie 26 mV under a 2 GHz top with its second harmonic, the vertex a tenth of that. The
* step itself moves the 2 GHz peaks, as 4 ps time points over the worst peak's 20 ns show (up to 1.1 mV),
* and more over a whole edge: from 30 to 15 ps by up to 2.7 mV, each halving a fifth to two fifths of the
* last, under 4 mV at a zero step (doc/peak-and-step-record.md); 4 mV is added to the row's figure
let device_peak_v = 0
let device_peak_sample_v = 0
foreach probe $peaks
  let peak = {$probe}_peak
  let sample = {$probe}_sample
  if sample > device_peak_sample_v
    let device_peak_sample_v = sample
  end
  if peak > device_peak_v
    let device_peak_v = peak
    let device_peak_ns = {$probe}_at*1e9
  end
end
let device_peak_v = device_peak_v + 4m
print device_peak_v device_peak_sample_v device_peak_ns

* the on state's supply, before EN falls or at the end of the enable
let supply_ma = -i(vdd)*1000
let settled_to = settled_from + 100n
meas tran supply_on_ma avg supply_ma from=$&settled_from to=$&settled_to
.endc
