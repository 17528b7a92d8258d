TOWBA line terminations in the core, DC resistance

* the gate taps hang on their termination nodes and the drain taps on VDD, so a small test current
* into each termination node flows through that termination alone
.param vdd=1.8

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m
XCORE iref vdd glo gtl gtl gtl gtl gtr gtr gtr gtr dtl vdd vdd vdd vdd vdd vdd dtr vdd 0 towba_core

ITGL 0 gtl dc 10u
ITGR 0 gtr dc 10u
ITDL 0 dtl dc 10u
ITDR 0 dtr dc 10u

.control
op
let r_gate_left_ohm = (v(gtl) - v(xcore.vb))/10u
let r_gate_right_ohm = (v(gtr) - v(xcore.vb))/10u
let r_drain_left_ohm = (v(dtl) - v(vdd))/10u
let r_drain_right_ohm = (v(dtr) - v(vdd))/10u
print r_gate_left_ohm r_gate_right_ohm r_drain_left_ohm r_drain_right_ohm
.endc
