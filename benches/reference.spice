TOWBA against the conventional six-cell reference, S21 at 3 GHz

* the drawn core, extracted, against the conventional reference kept as a schematic: the same cells, bias,
* decoupling and inductor Q, with the drawn core's measured tap wiring as its wire loads
.include towba_amp.spice
.include conv_amp.spice
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREFT vdd ireft dc 1.15m
IREFC vdd irefc dc 1.15m

XTOWBA int outt ireft vdd glo vdd 0 towba_amp
XCONV inc outc irefc vdd 0 conv_amp

VST srct 0 dc 0 ac 1
RST srct int 50
RLT outt 0 50
VSC srcc 0 dc 0 ac 1
RSC srcc inc 50
RLC outc 0 50

.control
op
let op_towba_vb = v(xtowba.xcore.vb)
let op_conv_vb = v(xconv.xcore.vb)
print op_towba_vb op_conv_vb

ac lin 30 0.1g 3g
let s21_towba = db(2*v(outt)/v(srct))
let s21_conv = db(2*v(outc)/v(srcc))
meas ac s21_3g_towba_db find s21_towba at=3g
meas ac s21_3g_conv_db find s21_conv at=3g
let s21_3g_gain_db = s21_3g_towba_db - s21_3g_conv_db
print s21_3g_gain_db
.endc
