TOWBA noise parameters, 0.1 to 3 GHz, from six source impedances a frequency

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

* noiseless series source, R, L and C set for each point by the loop below
* the source's own noise is added at 290 K in the post step, so the figure is referred to T0 at every corner
VS src 0 dc 0 ac 1
RS src a 50 noisy=0
LS a b 1n
CS b in 1n
* DC path for IN behind the series capacitor: 1e-12 S, ten orders below the least source conductance
RDC in 0 1e12 noisy=0
RL out 0 50 noisy=0

.control
op
let op_supply_ma = -i(vdd)*1000
let op_vb = v(xdut.xcore.vb)
let op_vcas = v(xdut.xcore.vcas)
let op_mid = v(xdut.xcore.xc1_mid)
print op_supply_ma op_vb op_vcas op_mid

* table of every point, eight frequencies of six sources, scaled by its index
setplot new
set table = $curplot
let point = vector(48)
setscale point
let frequency = vector(48)
let resistance = vector(48)
let inductance = vector(48)
let capacitance = vector(48)
let inoise_spectrum = vector(48)

* source reflections against 50 ohm: the centre, and five points off any one circle or line
* of the admittance plane, which would make the fit singular
compose magnitude values 0 0.3 0.3 0.5 0.4 0.5
compose angle values 0 0 90 200 300 135

let k = 0
foreach f 100e6 200e6 500e6 1e9 1.5e9 2e9 2.5e9 3e9
  let j = 0
  while j < length(magnitude)
    * source impedance of the reflection
    let w = 2*pi*$f
    let re = magnitude[j]*cos(angle[j]*pi/180)
    let im = magnitude[j]*sin(angle[j]*pi/180)
    let den = (1 - re)^2 + im^2
    let x = 100*im/den
    alter rs = 50*(1 - re^2 - im^2)/den
    * a reactance above -1 ohm keeps the capacitor at -1 ohm, as a huge one would lose digits in the solve
    if x < -1
      alter ls = 0
      alter cs = -1/(w*x)
    else
      alter cs = 1/w
      alter ls = (x + 1)/w
    end

    noise v(out) vs lin 1 $f $f
    set spectrum = $curplot
    setplot $table

    * the values the simulator held, which the post step turns into the source admittance
    let frequency[k] = {$spectrum}.frequency
    let inoise_spectrum[k] = {$spectrum}.inoise_spectrum
    let resistance[k] = @rs[resistance]
    let inductance[k] = @ls[inductance]
    let capacitance[k] = @cs[capacitance]
    destroy $spectrum
    let k = k + 1
    let j = j + 1
  end
end

set wr_vecnames
set wr_singlescale
wrdata noise_params.txt frequency resistance inductance capacitance inoise_spectrum
.endc
