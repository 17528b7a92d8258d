TOWBA behavioural model: S21 at 1 GHz in both gain modes, compression at 2 GHz and two tones at 1 GHz

* the card fitted from the core's block simulations, written beside this deck
.include towba_fit.spice

* the intermodulation products lie 55 to 67 dB under the tones
.options reltol=1e-6

* -3 dBm available at 2 GHz: 0.4472 V peak open-circuit behind 50 ohm
NAMP in out towba_fit
VS src 0 dc 0 ac 1 sin(0 0.4472 2g)
RS src in 50
RL out 0 50

* low gain, small signal only
NLG lgin lgout towba_fit_lg
VLG lgsrc 0 dc 0 ac 1
RLGS lgsrc lgin 50
RLGL lgout 0 50

* two tones 10 MHz apart, -25 and -20 dBm available each, so that IM3 can be seen to rise 3 dB a dB
NLOW lowin lowout towba_fit
VL1 lowsrc low1 dc 0 sin(0 35.57m 995meg)
VL2 low1 0 dc 0 sin(0 35.57m 1005meg)
RLS lowsrc lowin 50
RLL lowout 0 50

NHIGH highin highout towba_fit
VH1 highsrc high1 dc 0 sin(0 63.25m 995meg)
VH2 high1 0 dc 0 sin(0 63.25m 1005meg)
RHS highsrc highin 50
RHL highout 0 50

.control
set wr_vecnames
set wr_singlescale

ac lin 1 1g 1g
let s21_1g_db = db(2*v(out)/v(src))
let s21_lg_1g_db = db(2*v(lgout)/v(lgsrc))
print s21_1g_db s21_lg_1g_db

* small-signal gain at 2 GHz, the same ratio as the transient's
ac lin 1 2g 2g
let gss = mag(v(out)/(v(src)/2))
wrdata model_ac.txt gss

* one transient, the compression bench's own; the measurement takes the last 16 whole cycles
tran 4p 22n 0 4p
let vinc = v(src)/2
wrdata model_tran.txt vinc v(out)

* 30 ns to settle, then 200 ns, which hold whole periods of both tones and both products
tran 10p 230n 0 10p
wrdata model_tones.txt v(lowout) v(highout)
.endc
