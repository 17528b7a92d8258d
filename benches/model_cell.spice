TOWBA model fit: cell 3 in the core, its taps' admittances at 1 GHz and its stepped drive at 2 GHz

* the line's IR drop puts the drain taps 20 to 55 mV under VDD
.param vdrain={vdd-0.035}

VDD vdd 0 {vdd}

* GLO at a share of the supply, as EN is driven: high gain at 0, low gain when a run sets glo to 1
.param glo=0
* steps=0 leaves out the stepped drive: the low-gain card takes its limits from the high-gain fit
.param steps=1
.csparam stepped={steps}
VGLO glo 0 {glo*vdd}
IREF vdd iref dc 1.15m

* cell 3 drives DL1 from GL3; every other tap is held at its DC level, which is AC ground
XCORE iref vdd glo gtl gl3 gate gate gate gate gate gtr drain drain drain dl1 drain drain drain drain vdd 0 towba_core

* gate taps at VB as the terminations pass it: GTL carries no current, so it sits at VB
EGATE gate 0 gtl 0 1
VGL3 gl3 drive dc 0 ac 0
BDRIVE drive gate v = v(envelope)*sin(2*pi*2g*time)

* drain taps at the drain level
VDRAIN drain 0 {vdrain}

* cell 3's drain: its quiescent current from IFEED, its signal through RLOAD to the drain level
* RLOAD is shorted for the operating point and the admittances
VDL1 dl1 tap dc 0 ac 0
IFEED drain tap dc 0
RLOAD tap drain 25

* four steps of 1.5 ns in gate amplitude, run twice: into 25 ohm, where the current limits, and into
* 150 ohm, where the drain swings as far as DL1 does in the line, which sums three cells' currents
VENVELOPE envelope 0 pwl(0 0.1 1.5n 0.1 1.55n 0.2 3n 0.2 3.05n 0.3 4.5n 0.3 4.55n 0.4 6n 0.4)

.save v(gl3) v(dl1) i(vgl3) i(vdl1)

.control
* operating point, the tap at the drain level
alter rload = 1m
op
let cell_current = -i(vdl1)
let gate_level = v(gl3)
let drain_level = v(dl1)
print cell_current gate_level drain_level
alter ifeed dc = $&cell_current

* admittances into the taps, the other tap shorted
alter vgl3 acmag = 1
ac lin 1 1g 1g
let y11_re = -real(i(vgl3))
let y11_im = -imag(i(vgl3))
let y21_re = -real(i(vdl1))
let y21_im = -imag(i(vdl1))
print y11_re y11_im y21_re y21_im

alter vgl3 acmag = 0
alter vdl1 acmag = 1
ac lin 1 1g 1g
let y12_re = -real(i(vgl3))
let y12_im = -imag(i(vgl3))
let y22_re = -real(i(vdl1))
let y22_im = -imag(i(vdl1))
print y12_re y12_im y22_re y22_im

* stepped drive into both loads; a 4 ps step is 125 points a cycle at 2 GHz, as the compression bench
if stepped > 0
  alter vdl1 acmag = 0
  set wr_vecnames
  set wr_singlescale
  alter rload = 25
  tran 4p 6n 0 4p
  let tap_current = -i(vdl1)
  wrdata limit.txt v(gl3) v(dl1) tap_current

  alter rload = 150
  tran 4p 6n 0 4p
  let tap_current = -i(vdl1)
  wrdata swing.txt v(gl3) v(dl1) tap_current
end
.endc
