TOWBA gain compression at 2 GHz, -3 dBm available from 50 ohm

.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m

XDUT in out iref vdd glo vdd 0 towba_amp

* -3 dBm available: 0.4472 V peak open-circuit behind 50 ohm
VS src 0 dc 0 ac 1 sin(0 0.4472 2g)
RS src in 50
RL out 0 50

* the middle taps swing most; cell 3 drives DL1
.save v(src) v(out) v(xdut.dm) v(xdut.dl1) v(xdut.dr1) v(xdut.gl3) v(xdut.gr3) v(xdut.xcore.xc3_mid)
+ v(xdut.xcore.xc6_mid) v(xdut.xcore.xc3_cg) v(xdut.xcore.vb) v(xdut.xcore.vcas) i(vdd)
+ v(vdd) v(xdut.xcore.xc3_sg)
+ i(l.xdut.xlines.xld1.l1) i(l.xdut.xlines.xld3.l1) i(l.xdut.xlines.xld4.l1) i(l.xdut.xlines.xld8.l1)
+ i(l.xdut.xchoke.l1)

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

* one transient; the post step takes the last 16 whole cycles, 14 to 22 ns;
* a 4 ps step is 125 points a cycle at 2 GHz and 25 at its fifth harmonic
tran 4p 22n 0 4p
let vinc = v(src)/2
* headroom and device voltages from node voltages: the extracted core has one device per finger
* cells 3 and 6 sit beside the output; the peaks span the whole run, start-up included
let cg3_vds = v(xdut.dl1) - v(xdut.xcore.xc3_mid)
let cg6_vds = v(xdut.dr1) - v(xdut.xcore.xc6_mid)
let cg3_vdg = v(xdut.dl1) - v(xdut.xcore.xc3_cg)
meas tran cs_vds_min min v(xdut.xcore.xc3_mid) from=14n to=22n
meas tran cg_vds_min min cg3_vds from=14n to=22n
meas tran drain_min min v(xdut.dl1) from=14n to=22n
meas tran drain_max max v(xdut.dl1) from=14n to=22n
let cs3_vds = v(xdut.xcore.xc3_mid)
let cs6_vds = v(xdut.xcore.xc6_mid)
let cs3_vgs = v(xdut.gl3)
let cs6_vgs = v(xdut.gr3)
* the steering device of cell 3: drain on VDD, source on MID, gate at VST or VSS
let st3_vds = v(vdd) - v(xdut.xcore.xc3_mid)
let st3_vgd = v(vdd) - v(xdut.xcore.xc3_sg)
set peaks = ( cg3_vds cg6_vds cg3_vdg cs3_vds cs6_vds cs3_vgs cs6_vgs st3_vds st3_vgd )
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
* the rows' figures: the greater cascode, and the steering device's greater voltage
let cg_vds_peak = cg3_vds_peak
if cg6_vds_peak > cg_vds_peak
  let cg_vds_peak = cg6_vds_peak
end
let st_peak_v = st3_vds_peak
if st3_vgd_peak > st_peak_v
  let st_peak_v = st3_vgd_peak
end
print cg_vds_peak st_peak_v
* mean currents over the window for the current-density check, from bench-level inductors: cell 3's drain
* is the current into DL1 from its two line sections; the core joins every cell's VDD and the bias's on one
* strap, so only the six steering devices' sum can be had, as the core's VDD pin (supply less choke and the
* reference's 1.15 mA, with the bias's own few tens of uA) less the drain terminations' currents into the line
let cell3_drain = (i(l.xdut.xlines.xld3.l1) - i(l.xdut.xlines.xld4.l1))*1000
let drain_sum = (i(l.xdut.xchoke.l1) + i(l.xdut.xlines.xld1.l1) - i(l.xdut.xlines.xld8.l1))*1000
let steering_sum = (-i(vdd) - i(l.xdut.xchoke.l1) - 1.15m - i(l.xdut.xlines.xld1.l1) + i(l.xdut.xlines.xld8.l1))*1000
meas tran cell3_drain_ma avg cell3_drain from=14n to=22n
meas tran drain_sum_ma avg drain_sum from=14n to=22n
meas tran steering_sum_ma avg steering_sum from=14n to=22n
wrdata tran.txt vinc v(out) v(xdut.dm)
.endc
