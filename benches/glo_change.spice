TOWBA gain-mode changes at full drive: GLO rising or falling with -3 dBm at 2 GHz on

.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO from a state: rise=1 starts in high gain and raises GLO at 20 ns, rise=0 starts in low gain and
* lowers it; 1 ns edges through 1 kohm. final=1 holds GLO at its end state, for the operating point after
.param rise=1
.param final=0
.param glo_start={abs(1 - rise - final)*vdd}
* each edge runs until its line current has settled for 100 ns: GLO rising takes about 0.45 us to its
* 90 % point and falling about 0.15 us (schematic, ff_cold), so 0.8 us and 0.4 us
.csparam tstop={0.4u + rise*0.4u}
VGSRC gsrc 0 pwl(0 {glo_start} 20n {glo_start} 21n {rise*vdd})
RGLO gsrc glo 1k
IREF vdd iref dc 1.15m

XDUT in out iref vdd glo vdd 0 towba_amp

* -3 dBm available: 0.4472 V peak open-circuit behind 50 ohm
VS src 0 dc 0 sin(0 0.4472 2g)
RS src in 50
RL out 0 50

.save v(vdd) v(glo) v(iref) v(out) v(xdut.dm) v(xdut.dl1) v(xdut.dr1) v(xdut.gl3) v(xdut.gr3)
+ v(xdut.xcore.xc3_mid) v(xdut.xcore.xc6_mid) v(xdut.xcore.xc3_cg) v(xdut.xcore.xc6_cg)
+ v(xdut.xcore.xc3_sg) v(xdut.xcore.xc6_sg) v(xdut.xcore.vst) v(xdut.xcore.xbias_hold)
+ v(xdut.xcore.vb) v(xdut.xcore.vcas) i(vdd) i(l.xdut.xchoke.l1)

.control
op
let op_vcas = v(xdut.xcore.vcas)
let op_vst = v(xdut.xcore.vst)
let op_line_start_ma = i(l.xdut.xchoke.l1)*1000
print op_vcas op_vst op_line_start_ma

tran 30p $&tstop 0 30p

* cells 3 and 6, beside the output: cascode, common source and steering device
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
let st3_vds = abs(v(vdd) - v(xdut.xcore.xc3_mid))
let st6_vds = abs(v(vdd) - v(xdut.xcore.xc6_mid))
let st3_vgs = abs(v(xdut.xcore.xc3_sg) - v(xdut.xcore.xc3_mid))
let st6_vgs = abs(v(xdut.xcore.xc6_sg) - v(xdut.xcore.xc6_mid))
let st3_vgd = abs(v(vdd) - v(xdut.xcore.xc3_sg))
let st6_vgd = abs(v(vdd) - v(xdut.xcore.xc6_sg))

* the steering switch: its upper end and pull-down see HOLD against VST and the supply
let switch_vgs = abs(v(vdd) - v(xdut.xcore.xbias_hold))
let pulldown_vds = abs(v(xdut.xcore.vst))
let pulldown_vgd = abs(v(xdut.xcore.xbias_hold) - v(xdut.xcore.vst))

set peaks = ( cg3_vds cg6_vds cg3_vgd cg6_vgd cg3_vgs cg6_vgs cs3_vds cs6_vds cs3_vgs cs6_vgs cs3_vgd cs6_vgd )
set peaks = ( $peaks st3_vds st6_vds st3_vgs st6_vgs st3_vgd st6_vgd switch_vgs pulldown_vds pulldown_vgd )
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

* the drain line's current under the drive, 10 to 90 % of its change from its level before the edge
* to its level with the drive in the end state, held for the last 100 ns of a run that settles
let line_ma = i(l.xdut.xchoke.l1)*1000
meas tran line_start_ma avg line_ma from=10n to=20n
let tsettled = tstop - 100n
meas tran line_end_ma avg line_ma from=$&tsettled to=$&tstop
let line_10 = line_start_ma + 0.1*(line_end_ma - line_start_ma)
let line_90 = line_start_ma + 0.9*(line_end_ma - line_start_ma)
meas tran line_t10 when line_ma=line_10 td=20n cross=1
meas tran line_t90 when line_ma=line_90 td=20n cross=1
let line_ramp_ns = (line_t90 - line_t10)*1e9
let glo_settle_ns = (line_t90 - 20n)*1e9
print line_start_ma line_end_ma line_ramp_ns glo_settle_ns

* the end state's own operating point, without the drive: how far the run's end is from it
alterparam final=1
reset
op
let op_line_end_ma = i(l.xdut.xchoke.l1)*1000
print op_line_end_ma
.endc
