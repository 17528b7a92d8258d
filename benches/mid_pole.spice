TOWBA cell alone: the pole at MID, from the cascode's drain current against frequency

* cell 3's tt operating point: VB, VCAS and the drain tap as the core sets them (sp bench, tt); on=1 sets
* the steering gate at VCAS, as GLO high does
* run by hand, outside signoff: ngspice -b benches/mid_pole.spice; schematic, tt, 27 C, the kit at
* PDK_ROOT=/opt/pdk as on this machine
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/towba_cell.spice
.param on=0
VDD vdd 0 1.8
VB g 0 dc 1.0068 ac 1
VC vcas 0 1.4838
VST vst 0 {on*1.4838}
VD d 0 1.78
X1 g d vcas vst vdd 0 towba_cell

* the gate is driven from an ideal source, so the common-source current is flat over the band and the
* drain current's fall is MID's pole: the cascode's gm over MID's capacitance
.control
foreach mode 0 1
  alterparam on=$mode
  reset
  ac dec 50 100meg 100g
  let drain = mag(vd#branch)
  let drain_low = drain[0]
  let drain_norm = drain/drain_low
  meas ac mid_pole_hz when drain_norm=0.7071 fall=1
  echo steering on = $mode
  print drain_low mid_pole_hz
end
.endc
.end
