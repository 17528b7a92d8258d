TOWBA behavioural model: two tones 10 MHz apart about a centre frequency, at two levels 5 dB apart

* the card fitted at the corner, written beside this deck
.include towba_fit.spice

* centre frequency, set for each run; the tones lie 5 MHz either side
.param centre=1g
.csparam centre={centre}

* the intermodulation products lie 55 to 70 dB under the tones
.options reltol=1e-6

* -25 and -20 dBm available a tone: 35.57 and 63.25 mV peak open-circuit behind 50 ohm
NLOW lowin lowout towba_fit
VL1 lowsrc low1 dc 0 sin(0 35.57m {centre-5meg})
VL2 low1 0 dc 0 sin(0 35.57m {centre+5meg})
RLS lowsrc lowin 50
RLL lowout 0 50

NHIGH highin highout towba_fit
VH1 highsrc high1 dc 0 sin(0 63.25m {centre-5meg})
VH2 high1 0 dc 0 sin(0 63.25m {centre+5meg})
RHS highsrc highin 50
RHL highout 0 50

.control
set wr_vecnames
set wr_singlescale

* 100 points a period of the upper tone
* 200 ns to settle (the DC blocks' slowest mode), then 200 ns: whole periods of 5 MHz
let step = 0.01/(centre + 5e6)
tran $&step 400n 190n $&step
wrdata tones.txt v(lowout) v(highout)
.endc
