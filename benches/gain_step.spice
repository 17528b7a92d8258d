TOWBA low-gain step: S21 at 1 GHz with GLO low, then high

.include towba_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO from a state: 0 for high gain, 1 for low gain, at the supply
.param lg=0
VGLO glo 0 {lg*vdd}
IREF vdd iref dc 1.15m

XDUT in out iref vdd glo vdd 0 towba_amp

* 50 ohm each side; S21 = 2 v(out) / v(src)
VS src 0 dc 0 ac 1
RS src in 50
RL out 0 50

.control
op
ac lin 1 1g 1g
let s21_high_db = db(2*v(out))
alterparam lg=1
reset
op
let op_vcas_low = v(xdut.xcore.vcas)
let op_vst_low = v(xdut.xcore.vst)
ac lin 1 1g 1g
let s21_low_db = db(2*v(out))
* each analysis is a plot of its own: op1, ac1, then op2 and ac2
let vst_offset_mv = (op2.op_vst_low - op2.op_vcas_low)*1000
let s21_high_db = ac1.s21_high_db
let gain_step_db = s21_high_db - s21_low_db
print vst_offset_mv s21_high_db s21_low_db gain_step_db
.endc
