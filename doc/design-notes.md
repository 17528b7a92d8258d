# Design notes

Each entry is a failure met while designing, with its cause and its fix. The entries up to "Resistors at
drawable widths" were met on the schematic; the later ones on the drawn core, whose figures come from its
capacitance-only extraction unless an entry says otherwise. Runs marked "scratch" were made outside the
project's configuration: either on copies of the decks with the kit's process section alone (typical
resistors and capacitors), or on copies of the decks that `signoff run` or `signoff sim` wrote, with one
change as the entry says. The others are `signoff sim` or `signoff run` on `signoff/towba.toml`.

## Compression of the first cell, 2.0 dB at typical

The first cell had a 96 um common-source device (48 fingers) at 3.6 mA, on a provisional bias that held
MID at 0.34 V. The compression bench (scratch, tt) read 1.98 dB against the 1 dB limit, with the CS
device's drain 34 mV short of its vdsat at the current peaks.

Cause: gm/Id above 6 /V left the device about 0.19 V of overdrive against a 0.22 V gate swing, so it cut
off on one half-cycle, and MID was too low, so it went into triode on the other.

Fix: a narrower device at more current (gm/Id near 4 /V at 6 mA), and VCAS raised to hold MID near 0.5 V.
With the final sizes the compression bench reads 0.51 to 0.81 dB over the four corners (`signoff run`).

## Fixed reference rather than PTAT

With a PTAT reference (150 uA x T / 300.15 K) the cold corners lose 22 % of their current while the
velocity-saturated devices gain little gm when hot. On the final cell, PTAT gave S21 at ss_hot 10.03 dB
against 9.60 dB, but compression at ss_cold and ff_cold of 1.02 and 1.01 dB, over the limit, against
0.74 and 0.81 dB with the fixed reference (scratch copies of the `signoff run` decks, only the reference
changed). A fixed 150 uA reference is used: each cell carries 6.0 mA at every corner.

## VCAS branch out of compliance

The first VCAS branch stacked a diode-connected cascode replica on a triode device, fed by a pfet mirror of
32 um x 0.5 um. Its triode device set 0.94 V under the replica, so VCAS climbed to within 40 mV of VDD and
the pfet copy fell into triode at every corner (scratch op runs).

Cause: the triode device was far too narrow, and the pfets' vdsat (0.27 V) left no room even at a sensible
VCAS.

Fix: a 3.5 kohm res_high_po under the replica in place of the triode device, 48-finger 4 um x 0.35 um pfets
(vdsat near 0.1 V), and a cascode 2.5 times the CS width, whose lower vgs brings VCAS down to 1.30-1.37 V.
The pfet copy then keeps 0.25 V or more beyond vdsat at 1.71 V (scratch op runs at ss_hot and ss_cold).

## S21 at ss_hot, 7.4 dB

With a 60 um CS device the sp bench read 9.0 dB at ss_hot in the scratch runs but 7.42 dB under
`signoff run`, which also moves the resistors to their low corner there.

Cause: the terminations fall to 88 ohm at ss_hot (termination run), which costs 0.56 dB on each line
(the gate node divides 2 x 44/94, the drain node sees 50 // 44 ohm); the lower resistor under the VCAS
replica cost another 0.2 dB. The cell's gm, 20.9 mS at ss_hot, left no room for either.

Fix: 40 fingers (80 um) at the same 6 mA, 25 mS at ss_hot, and the cascode widened to 100 fingers so
that its drain junction alone matches the gate tap. S21 at ss_hot is now 9.60 dB; compression rose to
0.81 dB at ff_cold, which keeps 0.19 dB to its limit.

## Rollett mu 0.18 at 20 GHz, ff_cold

After the cells were widened, mu fell to 0.18 at 19.95 GHz at ff_cold, with S11 at -2.4 dB and S12 at
-13.5 dB there (sp bench).

Cause: the cascode gate was decoupled through 100 ohm. Above a few GHz the gate then moves with the drain,
reverse isolation is lost near the lines' cut-off (26 GHz), and the cell's gate conductance turns negative
between 4 and 12 GHz (scratch runs of one cell: -0.09 mS at 100 ohm, positive at 20 ohm and below).

Fix: the damping resistor lowered. At 20 ohm mu recovers to 1.16.

## Antiphase ringing near 24 GHz

With the damping resistor at 19 ohm the antiphase kick at ff_cold rang at 24 GHz and decayed only to
0.004 of its first amplitude in 8 ns (`signoff run`); with 30 ohm in its place it decayed only to 0.33
(scratch copy of that deck). The port
benches see nothing of this mode, since the ports lie on the symmetry axis.

Cause: the lumped lines end in half inductors, so near the Bragg frequency the end terminations hardly
load the standing wave, and the cells alone damp it; a looser cascode gate leaves them less loss there.

Fix: 8 ohm (res_generic_po, 5 um x 0.8 um). The kick now falls below 1e-9 of its first amplitude at every
corner, and mu stays at 1.16 or more.

## Overdrive below the planned 0.35 V at the cold corners

The plan asks for at least 0.35 V of overdrive on the CS device at the cold corners, so that the 0.22 V
gate swing never cuts it off. The final cell has 0.26 V at ss_cold and 0.20 V at ff_cold (vgs less vth at
the operating point, sp runs of `signoff run`), because the S21 row at ss_hot needs the wider device.

The criterion comes from a square law. These short devices are velocity-saturated, their current closer
to linear in overdrive, and the compression bench, which is the row itself, reads 0.74 dB at ss_cold and
0.81 dB at ff_cold. The budget line is not met and is not needed for the row; the compression margin
(0.19 dB) is the smallest of the binding rows and is watched first at the crossing runs.

## Supply current spread of 6 % from the one-finger replica

Over 20 mismatch samples at tt the supply current spanned 32.4 to 41.1 mA (sigma 2.29 mA), so one sample
drew 74.1 mW against the 70 mW limit, and MID spanned 0.45 to 0.61 V (sigma 35 mV)
(`signoff sim signoff/towba.toml sp --corner tt --samples 20`).

Cause: VB came from one 2 um x 0.15 um finger, whose threshold mismatch in the kit's model is 11 mV
against 1.3 mV for a cell's 40 fingers; at gm/Id near 5.5 /V that is 6 % of every cell's current at once.
MID came from a separate VCAS branch whose one-finger current, turned round by a pfet mirror, flowed through
3.5 kohm, so each percent of its error moved MID by 5 mV; its uncascoded finger also tied MID to the supply
(0.555 V at 1.71 V against 0.62 V at 1.89 V, ff_cold). The kit's model also scales a corner's threshold
shift with a device's total width, so the one-finger replica ran the cells 2 to 3 % hot at ss.

Fix: an eight-finger replica of the cells' own finger at 1.2 mA (5 x IREF a cell), and no VCAS branch. The
reference current also flows through 230 ohm above the replica's 28-finger low-vt cascode, so that
VCAS = VB + IREF x R and MID carries only the replica's 3 mV of mismatch. A matched VCAS branch of eight
fingers would have cost another 2.4 mA through its two legs, over the power limit. Over 20 samples at tt
the supply current now spans 36.3 to 38.6 mA (sigma 0.63 mA, 1.7 %, at most 69.4 mW), MID 0.525 to
0.535 V (sigma 2.4 mV) and S21 sigma 0.031 dB. The benches' reference is 1.2 mA in place of 150 uA. Runs
are `signoff sim` on a copy of signoff/towba.toml whose benches differ only in that reference.

## Compression of 1.11 dB at ff_cold and 1.71 V in mismatch

With 20 mismatch samples at ff, -40 C, 1.71 V and high resistors, compression reached 1.11 dB (CG margin
6 mV), 1.04 dB at ss_cold and 0.99 dB at ff_cold (`signoff sim signoff/towba.toml compression
--corner ff_cold --at vdd=1.71 --samples 20`).

Cause: the spread of MID and of the cells' current above. A sample's compression follows its current,
about 0.02 dB per mA at ff_cold, and MID moved 40 mV either way into one margin or the other.

Fix: the bias above. At ff_cold and 1.71 V compression is flat within 0.01 dB for MID from 0.53 to 0.63 V,
so the resistor was set by the reference pin's headroom instead (next entry). Over 20 samples the worst
compression is now 0.89 dB at ff_cold and 1.71 V, 0.79 dB at ss_cold and 0.84 dB at ff_cold. The 0.86 dB
of the nominal sample is the common-source device's own limit at 0.2 V of overdrive; a 120-finger CG
gained 0.02 dB there and was not taken.

## Reference pin headroom at ss_cold

With VCAS taken from the reference pin through 250 ohm, the pin sat 0.306 V below VDD at ss_cold and
0.296 V in its worst mismatch sample, against the 0.3 V that a reference source needs above it
(`signoff sim ... sp --corner ss_cold --samples 20`, copy with the 1.2 mA reference).

Cause: VCAS is the CG's vgs above MID, highest at slow and cold, and the pin now sits at VCAS.

Fix: 230 ohm (5.73 um x 2.8 um), MID 22 mV lower. The pin keeps 0.318 V at worst; compression at ff_cold
and 1.71 V rose from 0.883 to 0.892 dB in its worst sample.

## Resistors at drawable widths

The layout extracts res_high_po as the kit's fixed-width devices, and the bias and cascode-gate resistors
were 1 um wide, which is not one of them. They are now sky130_fd_pr__res_high_po_1p41 of 4.11 um, the same
1226 ohm by the kit's model (body over l + 0.247 um, head 346 ohm um over w + 0.156 um). The terminations
keep 2.85 um x 2.27 um under the fixed-width name and read 100.45 ohm at tt as before (termination bench).

## Damping resistor read 98 ohm in the first cell drawing

The first drawing of the cascode gate's damping resistor was one 16.5 um wide res_generic_po with the gate
column crossing the middle of its heads. Resistance extraction of the cell read 97.8 ohm for it.

Cause: Magic puts a resistor's terminal at one point in the middle of each head, and that point fell where
the head's metal was cut for the gate column.

Fix: two 8.75 um halves, one either side of the column, each under continuous metal, with two rows of 25
licons a head. Resistance extraction of the cell gives 8.1 to 8.5 ohm from the MIM's bottom plate to VSS
(2.2 ohm of body, the rest contacts and heads).

## The kit's model drops the damping resistor's contact share

The schematic states the contacts' 5.9 ohm in the r parameter of XRD, as the plan asks, but a 5 x 0.8 um
test resistor read 7.78 ohm with r=4 and with r=100 (scratch). The kit's sky130_fd_pr__res_generic_po
declares r, yet ngspice leaves it out, so every capacitance-only run simulates the 2.2 ohm body alone.
Only the resistance record (`make rc-record`) sees the 8.1 ohm in silicon; the row the contacts would move
is antiphase_ring, and doc/rc-record.md holds it with resistance extracted.

A later scratch check with the kit's combined models, as signoff loads them, did not bear this out: two
8.75 x 0.8 um halves in parallel, one with r = 22.4, read 3.81 ohm, against 3.78 ohm with r counted and
2.2 ohm without it, since the model's r_tot adds r to the body. The schematic's r therefore reaches
schematic runs; capacitance-only runs of the extracted core still see the body alone, because Magic
writes no r.

## Odd mode at 23 GHz and negative cell conductance on the first drawn core

On the first drawn core the antiphase kick grew instead of decaying (late over early 3.7 at ss_hot, 8.6
at ss_cold, 0.05 at tt), the cell bench read a negative output conductance near 20 GHz (-0.067 mS at
ss_hot) and mu fell to 0.62 at 20 GHz at tt on an earlier cut of the cell (`signoff sim signoff/towba.toml
sp antiphase cell`). The schematic had held all three with margin.

Cause: 25 fF of wiring between each cell's drain and its cascode node MID, across the common-gate device,
15 fF of it local interconnect facing local interconnect across every cascode gate. Scratch runs of the
extracted cell bench with single coupling capacitors removed pointed at it alone: without the D-to-MID
coupling the conductance went back to +0.15 mS, and with it halved the antiphase ratio at ss_cold fell
from 8.6 to 2e-6. Lowering the damping resistor did not cure it (0.27 at ss_hot with none at all).

Fix: the cascode's drain and source strips are contacted at opposite ends of each finger, with 0.17 um
local interconnect, the drains face the shared gate bar, and the drain and MID buses lie 1.1 um apart.
D-to-MID fell to 7 fF and the drain tap's wiring from 53 to 29 fF. Every stability row then held at the
four corners: antiphase ratio at most 1.5e-9, cell conductance at least 0.147 mS, mu at least 1.158.

## Supply power over 70 mW in mismatch on the extracted core

With the 1.2 mA reference the extracted core's 20 mismatch samples at tt drew 64.6 to 71.3 mW (supply
current sigma 0.97 mA, 2.6 %), two samples over the 70 mW limit, where the schematic's samples had
spanned 65.4 to 69.4 mW (sigma 1.7 %).

Cause: the extracted core carries one mismatch draw per finger, so its samples are other draws of the
same statistics; 20 samples of a 2.6 % spread reach about 2.2 sigma, and the mean, 67.4 mW, left only
1.9 sigma below the limit.

Fix: the reference lowered to 1.15 mA, 5.75 mA a cell, which moves the mean to about 64.5 mW. S21 at
ss_hot fell from 9.57 to 9.46 dB.

## Drawn-block rule faults

- A via4 stacked on a MIM's via3 was read by Magic as a broken MIM contact ("MiM cap contact width"), and
  LVS then found the top plate open; via3 and via4 now sit in alternate columns over the plate.
- A met5 plate over a 1.6 um MIM failed met5.4 (area); small plates carry no met5.
- Resistor bodies 1.2 um apart failed rpm.2 (0.84 um between rpm shapes); they are 1.4 um apart.
- Local interconnect drawn flush with a transistor's diffusion left its end licons 0.065 um inside,
  which fails the KLayout deck's li.5; the strips run 0.015 um past the diffusion.
- The VCAS bridge's via stack beside cell 1 sat 1.1 um from the cell's MIM bottom plate and failed
  capm.2b_a (1.2 um) and Magic's capm.11; it moved 1.5 um into the gap.

## Model inductors wrong in transient

The model's line inductors, first written as voltage contributions (V(a, b) <+ ddt(l I(a, b))), gave the
right small-signal answer but a transient gain 11 dB too high with ngspice 45's OSDI (scratch runs of the
model against a native SPICE copy of the same circuit).

Fix: each inductor's current is carried as the potential of an internal node. The model's AC and
transient results now match the native copy to 3e-4.

## Model's drain knee unseen with a 25-ohm load

Driving one cell's gate tap with its drain tap loaded by 25 ohm swung the drain only about 0.2 V, so the
fit never saw the output-voltage limit and the model compressed too little at the cold corners.

Cause: in the line, drain tap DL1 carries the forward waves of three cells and behaves like about 150 ohm,
swinging about 0.9 V.

Fix: the fit takes a second 2 GHz run with 150 ohm on the drain tap beside the 25-ohm one. The model's
compression then lies within 0.04 dB of the transistors' at tt and ss_hot, and 0.05 and 0.10 dB below
them at ss_cold and ff_cold, where the real cell's drain second harmonic (-22 dBc) exceeds what a
symmetric tanh law gives (-31 dBc).

## Gain lost to wiring resistance

With wire and contact resistance extracted as well, S21 falls by 0.93 dB at ss_cold (13.18 to 12.25 dB)
and at ff_cold (13.96 to 13.02 dB), and by 0.72 dB at ss_hot (9.46 to 8.74 dB), against the
capacitance-only extraction that the rows judge (`make rc-record`, and `signoff sim records/towba_rc.toml
sp --corner ss_hot -D parasitics=rc` for ss_hot). The supply current falls by under 1 %, and mu, S11 and
S22 hardly move. The noise figure at 1 GHz at ss_hot rises from 6.02 to 6.31 dB (the same with the noise
bench), within the 8 dB limit.

Cause: resistance inside each cell rather than shared ground. Resistance extraction of one cell gives
2.4 ohm from the VSS band to the common-source device's sources and 9.6 ohm from the gate pin to its gates,
much of it the gate poly and its contacts; at about 30 mS the source resistance alone degenerates a cell
by about 0.6 dB. The met5 ground plane keeps the shared part small.

Not mended: S21, S11, S22 and mu still hold with resistance extracted at the three corners run, with
0.74 dB left on S21 at ss_hot; the antiphase ratio (2.2e-4) and the cell's conductance (0.140 and
0.275 mS) hold at ss_cold and ff_cold, and compression falls with the gain (0.76 dB at both, from 0.78 and
0.82 dB), doc/rc-record.md. Each resistance-extracted transient took about 90 minutes on one thread.
A cell with more source vias and a wider gate feed would win most of the gain back.

## Cascode at 2.02 V drain-source at full drive

With peak probes added to the compression bench, the common-gate device of cell 3 read 2.02 V from drain
to source at ff_cold (drain tap 2.80 V while MID rose to 0.77 V), and 2.07 V at ss_cold with a 1.89 V
supply, against the 1.95 V top of the kit's range for its 1.8 V NMOS devices (schematic, scratch
configuration; the extracted core had read 2.02 V and 2.06 V).

Cause: the drain line sits at VDD and swings about 0.9 V at the highest-gain corners, while VCAS, and so
MID, came from the reference alone (VCAS = VB + 1.15 mA x 230 ohm) and did not rise with the supply.

Attempts, each a `signoff sim` of the compression bench on a scratch configuration that simulates the
schematic (hierarchical probe names), with only the bias changed:
1. Less reference current at the cold corners, as a gain-spread fix: 90 % and 80 % of 1.15 mA at ff_cold
   took the peak only to 2.00 and 1.98 V, since gain falls slowly with current, while compression rose
   from 0.86 to 0.96 and 1.06 dB and MID fell with VB. Not taken.
2. VCAS raised at every supply by a longer resistor above the replica (0.10, 0.15 and 0.19 V more): peak
   1.95, 1.90 and 1.88 V at ff_cold, and at ss_cold compression improved (0.81 to 0.77 dB). Not taken: the
   reference pin sat at VCAS, and its headroom at ss_cold on 1.71 V would have fallen from 0.35 to 0.16 V,
   under the 0.3 V that a reference source needs.
3. VCAS from a divider between the reference pin and VDD (0.35 of the way to VDD): with the replica's
   cascode still on the pin, the replica's drain sat 0.12-0.21 V under the cells' MID and the supply current
   rose 10 % through drain-induced barrier lowering; with the replica's cascode on VCAS as well, the current
   held and the peak read 1.87 V at ff_cold and 1.93 V at ss_cold on 1.89 V, but compression at ff_cold on
   1.71 V rose to 0.94 dB, since the divider also lifted VCAS on the low supply.
4. The 230 ohm resistor removed, so the reference pin is the replica's gate, and VCAS = 0.4 VB + 0.6 VDD from
   48 and 32 kohm: the pin's lower level lets the divider lean further on VDD for the same VCAS on 1.71 V.
   Peak 1.84 V at ff_cold (1.84 V after 80 ns of drive rather than 22 ns), 1.92 V at ss_cold on 1.89 V; compression
   0.88 dB at ff_cold, 0.76 dB at ss_cold and 0.93 dB at ff_cold on 1.71 V (0.91 to 0.97 dB over 20 mismatch
   samples there, against 0.88 to 0.95 dB before); S21 at ss_hot 9.88 dB against 9.51 dB; 65.2 mW at tt
   against 64.7 mW. A 40 kohm divider did the same for 0.6 mW more.

Fix: attempt 4. The divider's 11 uA flows into the replica, so the cells carry about 1 % more current.
Its ratio, not its value, sets VCAS, so the resistors' corners cancel. A divider that took 0.55 of VDD
in place of 0.6 left 1.96 V at ss_cold on 1.89 V. On the drawn core with the divider drawn (run B, the
power-down devices included), the peak reads 1.553 to 1.820 V over the four locked corners, 1.905 V at
ss_cold on 1.89 V and 1.80 to 1.84 V over 20 samples at ff_cold; compression reads 0.41 to 0.83 dB and
0.905 dB at worst over the 20 samples at ff_cold on 1.71 V, S21 at ss_hot 9.84 dB, and power at tt
65.2 mW (67.6 mW at worst over 20 samples).

## Enable time of 4 us through VB's 1.2 kohm

With EN rising from power-down and the reference turning on with it, a 100 MHz tone's gain came within
1 dB of the on state 4.02 us after the edge at tt (enable bench on the schematic, scratch configuration),
against the 2 us row.

Cause: VB charges its 80 pF and, through the gate terminations, the 1 nF input block at GM, so XRVB's
1.2 kohm gave a 1.3 us time constant.

Fix: XRVB of 104 ohm (res_high_po_5p73, 0.8 um), so the whole reference charges the 1.08 nF in about 1 us
and the replica's diode stops it at its own level: 1.27 to 1.44 us over the four corners. 250 and 400 ohm
took 1.64 and 1.83 us at ss_cold, while they eased the drain current's fall at turn-off only from 0.34 to
0.27 mA/ns. The noise figure at 100 MHz moved from 6.18 to 6.19 dB at tt (7.00 dB at ss_hot), and S11 there
from -13.75 to -13.80 dB.

## Cells cut off at their cascode gates under full drive

The first power-down circuit isolated VB behind a pass gate, so that the reference's edge stayed off it,
and pulled VCAS down with a device of its own. With the -3 dBm drive on at ff_cold, the common-gate device
of cell 3 read 2.1 V from drain to source as EN fell and 2.34 V as it rose again 0.8 us later
(mode-change bench on the schematic, scratch configuration).

Cause: on the way down VCAS fell within 0.3 us while VB still held the cells' gates, so MID fell under a
drain still swinging 0.9 V. On the way up VB was still near its level while VCAS was low, so the replica's
cascode had no headroom, the reference drove IREF and VB to 1.3 V, and the cells peaked at 70 mA.

Fix: no pass gate and no VCAS pull-down. The inverted enable pulls the replica's gate down; VB follows
through XRVB and VCAS through XRA, so VCAS stays above VB on the way down, and on the way up VCAS
(0.4 us through the divider) leads VB, which the reference charges from ground at about 1 V/us. Across EN
falling and rising at ff_cold the cascode peaks at 1.87 V on the schematic and 1.90 V on the extracted
core, as EN falls.

## Divider node 0.4 V below ground as the enable rose

The divider's cut device (80 x 0.35 um pfet at the VDD end of XRB) read 2.32 V from drain to source at
ff_cold as EN rose (mode-change bench on the schematic, scratch configuration).

Cause: in power-down the node between the cut and XRB sits at ground, held only through XRB's 32 kohm,
and the gate's fall coupled it 0.43 V lower through the gate-drain capacitance.

Attempts: a slower inverter (4 um long devices) let EN's own edge lift the inverted enable to 2.04 V
through the inverter's gate capacitance; the cut moved to the VCAS end left a pfet with 1 V on its source,
too weak in the cold, which charged VCAS at 1 V/us, so MID lagged during the enable and the cascode read
1.94 to 2.01 V.

Fix: a 0.5 pF MIM from the node to ground. The cut reads 1.91 V at ff_cold, on the schematic and on the
extracted core.

## Drain current's fall at turn-off

With the reference falling over 10 ns, the supply current fell at up to 0.50 mA/ns and the middle drain tap
rose 64 mV above VDD at tt (a scratch bench of both edges without drive, on the schematic).

Cause: the replica keeps sinking its current from VB through XRVB once the reference has gone, and the
1 nF input block holds the gate line only through the 50-ohm port, so VB fell 50 mV within 20 ns; a
2 x 0.15 um pull-down on the replica's gate added its own 2 mA.

Fix: the pull-down at 2 x 1 um: 0.42 mA/ns, the rate of a full 36 mA ramp over 90 ns, and 48 mV above VDD.
At ff_cold with the drive on, the cascode reads 1.87 V as EN falls against 1.84 V in the steady state, on
the schematic.

## Power-down current rang in the transient

The supply current read 20 us after EN fell swung by 0.5 uA about zero (off bench on the schematic,
scratch configuration).

Cause: trapezoidal integration rings in the line inductors and the choke at the long steps of the settled
tail.

Fix: the off bench integrates by Gear's method; the reading settles to nanoamps.

## Steering gate short of VCAS (low-gain mode)

The first cut drove the six steering gates (VST) from a unity follower of VCAS: a five-transistor
amplifier on a tail of one cell finger. With standard-vt pfet loads the step at 1 GHz was 3.4 dB at tt, VST
157 mV below VCAS, the loads in triode (sp bench, schematic, tt, GLO 0 and 1.8). With low-vt loads at twice
the width VST was still 11-28 mV low over the four locked corners, since the loads' drain-source voltages
differ by 0.2 V, and the step read 10.6-12.9 dB.

Cause: the systematic offset of a simple follower whose output sits 0.33 V below VDD; a plain switch from
VCAS was not tried in simulation, because the six gates' 14 pF would share the cells' 12 pF of cascode
decoupling and take VCAS down by half for about a microsecond.

Fix: a second copy of the VCAS divider, between the same IREF node and VDD, switched at both ends: VST sits
within 1.7 mV of VCAS at every locked corner (gain_step bench, schematic). Its lower switch, a plain nfet at
first, left VST 260 mV high at ss_cold (body effect, with IREF 1 V up); a low-vt transmission gate
passes it.

## Low-gain step above 12 dB at equal current density

With VST at VCAS and the steering device at three times the cascode's width, the step at 1 GHz read
12.3-13.9 dB (sp bench, schematic, four locked corners), ff_cold 0.1 dB from the 14 dB bound, although the
two devices' DC currents and gm stood at 3.06 to 1 at every corner.

Cause: in low gain the steering device holds MID at a low impedance, so the cascode's output resistance is
no longer multiplied by its gain: about 730 ohm a cell at tt, six on the drain line, more at ff_cold, where
the short low-vt device's gds is highest. The drain line loses the extra share.

Fix: the steering device at 2.5 times the cascode's width (250 fingers): 11.4-13.0 dB.

## Mode switching in 2 us, and the fall in 43 ns

VST charged through the divider's copy, 18 kohm, against the gates' 14 pF: the drain-line current reached
90 % of its change 1.9 us after GLO rose, and fell in 43 ns (10-90 %) when GLO fell through a 2 um long
pull-down (glo_change bench, schematic, ff_cold, drive on).

Fix: four strips of each divider resistor in parallel (same ratio, a quarter of the resistance) and the
pull-down at 6 um long: 255 ns (10-90 %) and 435 ns to 90 % as GLO rises, 103 ns and 124 ns as it falls.

## Low-gain model from the share alone

With the low-gain card the high-gain one with the drain line's share of the current (0.305 at tt, the
ratio of cell 3's Y21 in both modes), the model read 2.36 dB at 1 GHz against the transistors' 0.43 dB
(model bench, schematic, tt).

Cause: in low gain the steering device shares MID with the cascode, which then holds the drain tap far
less firmly: the tap's output conductance rises from 0.19 to 1.80 mS and its capacitance falls from 115
to 94 fF. The share scaled the high-gain tap conductance down instead, so the model's drain line lost too
little.

Fix: the low-gain card takes the taps' capacitances and output conductance from the same low-gain cell
run as the share. The model then reads 0.35 dB against 0.43 dB at tt and lies within 0.14 dB at the four
corners (model bench, schematic).

## VB shorted to ground by the bias's ground stack

With the steering switches added the bias is 69.4 um tall, above the 42.8 um cell, and LVS of the core
found VB merged with VSS (`signoff run signoff/towba_core.toml --only drc,lvs`, layout of this change).

Cause: the straps were set 4 um clear of the taller block, and the via stack that takes the bias's ground
down 4 um below it to met5 reached the VB strap on met3.

Fix: the VB strap sits 8 um below the bias; LVS matched in the next run.

## Extracted runs three times slower with the steering devices

The steering devices add 1,500 fingers, and Magic writes one device per finger: the extracted core has
2,659 devices. The first whole `signoff run signoff/towba.toml` after the change took 374 s for the
compression bench at tt (eight runs side by side, against 73 s for one run on one thread before), and had
not reached the GLO and EN transients after 40 minutes; it was stopped there.

Cause: the transient benches' cost grows with the device count, and the compression bench took a 2 ps
step, 250 points a cycle at 2 GHz.

Fix: ngspice's KLU solver for every run but the noise benches, which keep the sparse solver that .noise
needs (`[spice] options`), a 4 ps step in the compression, drive and
model benches (125 points a cycle), each GLO edge run only until its line current has settled (0.8 us
rising, 0.4 us falling, in place of 1.2 us each), the high-gain steering peak read from the default
compression run rather than a second one at GLO low, the longest transients listed first so that they
start with the first runs, and in the model bench cell 3's stepped drive at 4 ps and left out of the
low-gain fit, which takes its limits from the high-gain one (the model bench at tt: 8.3 minutes before,
4.6 after; model compression 0.5441 and 0.5439 dB). On 6 ns of the compression bench at tt, extracted, two runs side by side: 164 s
with the default solver and 2 ps, 113 s with KLU, 60 s with KLU and 4 ps, every printed peak within
20 uV. The whole bench at tt: comp_db 0.5837 dB at 2 ps, 0.5843 dB at 4 ps with KLU, cg_vds_peak
1.6783 V and 1.6785 V, 153 s with four runs side by side.

`.ci/run` on a clean clone of commit b3a5027 still took 2788 s on 8 cores, over the 30-minute aim. The EN
transient alone took 1,812 s (1.65 us at full drive, 30 ps steps) and set the spec phase's length, and
the planted model fault took 621 s after it. The next entry has the fix.

## CI over 30 minutes with 2 um cascode and steering fingers

With the cascode and the steering device drawn in 2 um fingers (100 and 250 a cell) the extracted core had
2,659 devices, and `.ci/run` took 2788 s on 8 cores (clean clone of commit b3a5027).

Cause: Magic writes one device per finger, and every transient's cost grows with the device count. The
EN transient ran both edges in one 1.65 us run, the longest single run of CI.

Fix: both devices drawn in 5 um fingers, 40 and 100 a cell in two rows each, so that their split holds
(one finger width for both); the extracted core has 1,399 devices. Each strip is contacted from its own end
over 10 of its 14 licon slots, so that no strip runs more than 1.3 um of unsilicided diffusion past its
last licon while drain and source li face along 2 um, as on the 2 um finger. The EN transient runs each
edge on its own: the enable from power-down for 1.5 us, as before, and the fall from the on state's
operating point after 150 ns of drive. The enable runs beside the long transients, and the two
configurations side by side. One compression run at tt took 78 s beside two others (185 s beside seven
on the 2 um core). `.ci/run` on a clean clone of commit 6fa27ca took 1374 s, the EN rise at ff_cold
854 s of it, and the simulations summed to 145.3 minutes; every row held, the figures within a few
hundredths of a dB of the 2 um core's (README, run D).

The wider finger's gate poly adds resistance in series with the cascode gate's decoupling, which the kit's
models (rgatemod = 0) and the capacitance-only extraction never show. Contacted at both gate bars, the
cascode's 40 fingers add 48.2 ohm/sq x 5 um / (12 x 0.15 um x 40) = 3.3 ohm and their 80 licons 1.9 ohm,
so the damping in silicon is 2.2 ohm of body, 5.9 ohm of contacts and heads and 5.3 ohm of gate: 13.4 ohm,
against 8.1 ohm plus 1.3 ohm of gate for the 2 um fingers. The steering device's 100 fingers add 2.1 ohm
to its own damping (10.2 ohm). The schematic's r carries all but the body. Antiphase and cell stability
were run at it on the extracted core at ff_cold in both modes, with r added to the 24 damping halves of a
copy of the netlist that `signoff sim` wrote (scratch): antiphase ratio 3.1e-10 and 6.7e-8 (low gain), cell
conductance 0.232 and 2.18 mS, the same as with the body alone. With 30 ohm in place of 13.4 ohm the
figures did not move (3.0e-10, 0.231 mS), so this cell, with its steering device on MID, has at least
30 ohm of damping budget shown stable; the 24 GHz ring of an earlier entry came from an earlier cell.

MID's pole moved with the finger (benches/mid_pole.spice, schematic, tt): 44 GHz for a copy of the cell
without the steering device, 22.4 GHz with it off and 28.6 GHz on, against 52, 25.0 and 36.2 GHz with 2 um
fingers. With the dampings' old r the 5 um cell reads 22.5 and 31.2 GHz, so the finger itself costs
2.5 GHz off and 5 GHz on, and the gate resistance now stated the rest. It stays above the 10 GHz that the
margins need.

## Planted-fault patches out of step with their files

Twice a planted fault stopped applying, which fails the faults check. The divider-cut patch failed in a
full run after the bias was redrawn with four divider banks. The steering-width patch failed in
`.ci/run` on a clean clone of commit c347efb, after two comment lines were added above the steering
device (signoff/towba.toml, faults: "1 out of 1 hunk FAILED").

Cause: a patch carries three lines of context, and each edit near the patched lines changed them.

Fix: both patches regenerated from the current files; every patch in tests/faults was checked with
`git apply --check` against the commit that carries them.

## DC paths over the kit's current-density limits

Read from the drawn GDS by `python -m towba.density` at run D's full-drive mean currents at ff_cold
(6.63 mA into cell 3's drain in high gain, 5.32 mA into its steering device in low gain, 1.15 mA of
reference), eleven sections of the core fell short of the kit's average-current limits at 90 C (technology
LEF of sky130_fd_sc_hd): the least ratio of limit to current was 0.175, at the row of 4 vias where the
drain column steps from met2 to met1 under the VCAS and VST bands, and 0.218 at the steering device's
same row in low gain. The 1.5 um drain and VDD columns, the 0.45 um drain and MID buses, the 18 vias
under pin D, the single via of each cascode strip's pad, the two vias that took the sources under the
drain column's gap into MID, and the bias's single via2 cuts on IREF and X and its two IREF via3 cuts
were short too.

Cause: each crossing was drawn for its shape, not its current. A via stack drawn over a 0.4 um tall box
holds one row of cuts whatever the column's width, and the 5 um fingers doubled each strip's current to
0.33 mA against one via's 0.29 mA.

Fix: the drain and VDD columns 3 um wide, stepping from met2 to met1 through a full array over 2 um of
the column (54 vias) and up to the pins through stacks over 1.4 um (36 vias, 21 via2 and via3 cuts); one
met2 drain bus over both rows' drain pads and the middle gate bar between them, and the buses reaching
0.75 um over the diff, so that each pad takes two vias; the jumper under the drain column's gap
extended to three source pads each side, with vias of its own between them; the bias's IREF and X spines
1.4 um wide (three via2 cuts a track) and IREF's via3 stack 2 um tall (five cuts). The drain and MID buses
stay 3.5 um apart within a row. The least ratio is now 1.13 at ff_cold in both modes (the bias's 0.47 um
met2 tracks on X and IREF), the cell's own least 1.18 (MID up the cascode half), and every row still held
at ff_cold and ss_hot (`signoff sim`, both modes). The drain tap's wiring capacitance, summed over the
extracted wiring capacitors on DL1, rose from 25.0 to 31.2 fF; S21 at ss_hot fell from 9.62 to 9.59 dB.
`.ci/run` on a clean clone of commit 2c80376 (run E) then held every row, the three current-density rows
at 1.13 among them, in 1016 s, with 105.0 minutes of simulation summed.

The check itself first failed on the mended cell ("the metal breaks"): the via row it looks for under
the bands is bounded by the pin's stack, and the taller stack's vias reach below its via3 cuts, so the
stack's own vias were taken into the row. The row now ends below every cut of the stack.

## LEF abstract out of step with the redrawn bias

`.ci/run` on a clean clone of commit ee4fe1e failed signoff/towba_core.toml's lef and rebuilt checks: the
pins IREF, EN, GLO and GR1 lay off their nets' metal and a wire outside the abstract's size.

Cause: the bias's wider IREF and X spines moved every spine to their right and widened the core by
0.8 um, and `make lef` was not run again, so lef/towba_core.lef still described the earlier drawing.

Fix: `make lef`; the rebuilt and lef checks then passed (`signoff run signoff/towba_core.toml --only
lef,rebuilt`).

## Low gain drawing more than high gain (E2)

With GLO high the extracted core drew 38.4 mA against 36.3 mA in high gain (sp bench, tt, run E): 69.2 mW
against the specification's 70 mW, and 20 samples reached 71.4 mW on the 2 um core.

Cause: two. The VST divider returned its 44 uA into the IREF node, so the replica carried it and the
cells mirrored it about thirty-fold (about 1.3 mA). And the steering devices, beside the cascodes on MID,
lift MID by about 80 mV in low gain, which the CS devices' output conductance turns into about 1 mA more;
the replica's X did not move with it.

First attempt: a foot of its own for the divider, a copy of the replica that sinks the divider's current
at IREF's level. At 44 uA the copy is a 0.55 um device, whose mismatch gave VST a sigma of 14 mV (12 samples,
schematic, tt) and the low-gain step up to 15.1 dB in one sample. A full 2 um finger at 145 uA brought the
sigma to 3.5 mV, but VST still settled at the divider's pace, not VCAS's (next note).

Fix: VST from a follower of VCAS whose tail returns to VSS (next note), and a steering device in the
replica: XMRS, 70 low-vt fingers on VST beside XMRC's 28, the cells' own 2.5 to 1, so that X rises with
the cells' MID. On the schematic at tt low gain then draws 36.57 mA against 36.32 mA (was 38.56 mA); on
the extracted core (`signoff sim` sp at tt, scratch run on this drawing) 65.76 mW against 65.33 mW, and
68.94 mW at most in 20 samples. Rows lg_power and lg_power_mismatch hold it.

## Enabling straight into low gain in 3 us (E3)

With GLO high before EN rises, the 100 MHz gain came within 1 dB of its on-state figure only after
2.91 us at ss_cold and 2.46 us at tt (enable bench, schematic, the divider bias).

Cause: the split between each cascode and its steering device follows VST - VCAS, about 0.06 dB a mV.
VCAS settles through its divider's 26 kohm and its 22 pF (the cells' 12 pF and the core's 10 pF), a time
constant of 0.6 us at ss_cold, while the VST divider, with its 4.4 kohm and 14 pF, settled in 60 ns; VST
ran ahead of VCAS through the whole rise of the reference and its tail.

Fix: VST from a five-device follower of VCAS (XOP1-XOP4, nine input fingers on the VCAS side to eight
on the feedback side, which cancels the systematic offset of the mirror's unequal drain voltages: VST
within -6.9 to +0.7 mV of VCAS over the four corners, schematic). Its tail is a 5 kohm resistor below
VCAS's source, about 100 uA: with 20 kohm VST sat 0.76 V under VCAS 1 us after EN and the enable took
2.26 us. A 2 kohm resistor between the follower and the gates, kept to soften GLO's ramp, left VST 30 mV
behind VCAS through the rise at ff_cold (1.97 us schematic, 2.07 us extracted) and went. The follower
drives the 14 pF of gates itself; the enable into low gain then took 1.04 to 1.17 us on the schematic
and 1.26 and 1.37 us at ff_cold and ss_cold on the extracted core (scratch runs). GLO's line current still
ramps over 96 ns rising and 117 ns falling (ff_cold, extracted). Row lg_enable_time holds it at every
corner.

## HOLD kicked past the supply by GLO's edge

With the divider's switches gone, GLO falling at full drive took XSP's gate-source to 1.988 V (glo_change,
ff_cold, extracted), over the 1.95 V budget.

Cause: GLO's 1 ns edge couples through the NAND's gate-drain capacitance into HOLD, which then dips below
ground before the NAND pulls it up. The divider's two switches had been 28 um2 of pfet gate on HOLD; with
only the inverter and the pull-down left, the same charge moved HOLD about twice as far.

Fix: the follower's supply cut XOC, 40 pfet fingers of 2 um (as the divider's cut), on HOLD: it cuts the
mirror in high gain, and its gate holds HOLD as before. The peak returned to 1.932 V falling and 1.918 V
rising.

## Latch-up spacing in the widened bias

The bias with the replica's steering device and the follower failed LU.2 (n diffusion 15 um or more from
a p-tap) at rows in its middle: a 63-finger low-vt row and the 17-finger input pair reached the middle
of the ring, over 15 um from either side.

Fix: XMRS over three rows (14 fingers beside XMRC, then 28 and 28), the pair over two rows, and a p-tap
strip on VSS above the replica's rows. DRC and LVS then passed (`signoff run signoff/towba_core.toml
--only drc,lvs`).

## EN-rising transient ended before its peak

The peak check of the transients (doc/peak-and-step-record.md) ran the EN rise at ff_cold for 3 us: the
cascode's drain-source was still rising at the old run's 1.5 us end and peaked at about 1.66 us,
4.3 mV above the row's figure, while the supply still drew 34.2 mA against its settled 41.1 mA.

Cause: 1.5 us had been chosen for the gain to settle within 1 dB, not for the drive's stress, which
peaks as the cells' current reaches its last tenth.

Fix: the rise runs past the peak. It first ran to 2.5 us, reading its on-state supply from 2.4 us; that
took CI to 1800 s with 179.5 minutes of simulation summed (`.ci/run` on a clean clone of 1aa6ba6), at
the edge of both budgets, so it now ends at 2.0 us, where the greatest drain-source lies 7 mV under the
peak and falling, and the enable bench steps 0.4 ns for 2.5 us, which reads the same enable times
(doc/peak-and-step-record.md).

## A 4 ps window understated the 30 ps step's error

Forcing 4 ps time points over the 20 ns around each edge's worst peak moved the peaks by at most
1.14 mV, but whole-edge runs at 15 ps moved other 2 GHz peaks by up to 2.7 mV.

Cause: the 30 ps step's error builds up before the window and is carried into it; a window that starts
from the coarse run's state cannot remove it.

Fix: peaks are read at the vertex of the parabola through the greatest sample and its neighbours, and
the GLO and EN rows add 4 mV, which a 7.5 ps run of GLO falling bounds at about 3.7 mV to a zero step.

## The bias's drawing and schematic not the same circuit

With towba_bias added to `signoff/towba_core.toml` as a cell of its own, drawn alone by
layout/towba_bias.py, its LVS failed (`signoff run signoff/towba_core.toml --only drc,lvs`): the
extraction had no cap_mim_m3_1, where the schematic had XCDV (16 x 16 um, DIVIDER to VSS), and brought
DIVIDER out as a pin that the subcircuit did not have.

Cause: layout/towba_core.py draws the divider node's MIM below the VB strap, beside the bias, while the
schematic put it inside towba_bias. The core's own LVS compares the flat core, where the capacitor sits on
the same node either way, so it matched.

Fix: XCDV moved to towba_core's schematic (and conv_core's), and DIVIDER became a port of towba_bias, as
drawn. Both cells now match. The extracted core is the same circuit device for device, with the node named
DIVIDER at the core's level in place of xbias_divider; no drawn shape moved, only that label. Drawing the
capacitor inside the bias was not taken, since it would have moved the core's drawing for no change in the
circuit.
