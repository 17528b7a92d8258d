# TOWBA datasheet

TOWBA is a 0.1 to 3 GHz, 50-ohm gain block for the receive path of a multi-band radio on SKY130 1.8 V
devices. It is a tapped-output branched distributed amplifier: the input and output sit at the middle of
a gate line and a drain line, each half of each line is a 100-ohm lumped LC line of three sections ended
in 100 ohm of res_high_po, and six cascode cells are cross-connected so that every path from input to
output crosses three line sections. Both halves therefore add in phase at the output. A cascode current
mirror sets the cells' bias from a reference current. The IP is the drawn core; the eight line inductors
of each line, the drain choke and the two port DC blocks are external parts of stated value.

## Block diagram

```
             IN --1 nF-- GM                                       mirror: IREF -> VB, VCAS
GTL-100R-VB  |           |
GTL--L/2--GL3--L--GL2--L--GL1--L/2--GM--L/2--GR1--L--GR2--L--GR3--L/2--GTR     gate line
          c3       c2       c1           c4       c5       c6
DTL--L/2--DL3--L--DL2--L--DL1--L/2--DM--L/2--DR1--L--DR2--L--DR3--L/2--DTR     drain line
DTL-100R-VDD                         |                                          DTR-100R-VDD
                         220 nH to VDD, OUT --1 nF-- 50 ohm
c1: GL1 -> DL3   c2: GL2 -> DL2   c3: GL3 -> DL1   (c4-c6 the mirror image)
```

Each cell is a 40-finger, 80 um nfet_01v8 common-source device under a 200 um nfet_01v8_lvt common-gate
device, at 5.75 mA. The common-gate device's gate is fed from VCAS through 1.2 kohm and held by 2 pF
returned to ground through 8.1 ohm. The mirror's replica is eight fingers of the cells' own 2 um finger
under a 28-finger low-vt cascode; VCAS = 0.4 VB + 0.6 VDD comes from a divider between the reference pin
and VDD. An inverter and two switches in the bias power the core down (see Power-down).

## Pins

| pin | kind | layer in the core | function |
|---|---|---|---|
| IREF | analog input | met4, south edge | reference current, 1.15 mA sunk into the pin from a source returned to VDD |
| EN | digital input, 1.8 V CMOS | met4, south edge | high to operate, low for power-down; static |
| GLO | digital input, 1.8 V CMOS | | high for low gain, low for high gain; static (see Gain modes) |
| GTL, GTR | analog | met2, west and east ends | gate-line ends; each carries its 100-ohm termination to VB |
| GL3, GL2, GL1, GR1, GR2, GR3 | analog | met4, south edge of the cell row | gate taps of cells 3, 2, 1, 4, 5, 6 |
| DL1, DL2, DL3, DR3, DR2, DR1 | analog | met4, north edge of the cell row | drain taps, each facing its own cell's gate tap |
| DTL, DTR | analog | met2, west and east ends | drain-line ends; each carries its 100-ohm termination to VDD |
| VDD | supply | met3 strap | drain terminations, VDD decoupling |
| VSS | ground | met5 plane over the core | cells, mirror, MIM decoupling, substrate taps |

The line inductors are L = 1.2 nH a section (0.6 nH at the line ends and on both sides of the middle),
with Q = 10 at 2 GHz as a series resistance. The drain choke is 220 nH with 0.5 ohm, the DC blocks 1 nF.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| reference current into IREF | 1.15 mA, fixed at every corner; off while EN is low |
| EN | VDD to operate, VSS for power-down; the benches drive it through 1 kohm with 1 ns edges |
| IREF pin below VDD | at least 0.64 V at every locked corner (0.64 V at ss_cold) |
| source and load | 50 ohm |
| supply current | 36 mA at typical, under 10 uA in power-down |

No block is self-biased or wrapped in feedback: the mirror is driven by the reference current and the
cells are open-loop, so no start-up or loop-stability run applies. The stability that does apply is
shown at every corner: Rollett mu of the whole amplifier from 10 MHz to 20 GHz, each cell's output
conductance at its drain tap in the core up to 20 GHz, and the odd mode between the two halves, which
the ports cannot excite, kicked directly.

## Power-down

EN low turns the core off. The reference source must turn off with it, as a chip's bias generator that
shares the enable does; the benches let the reference follow EN over 10 ns, both ways. In power-down an
nfet pulls the replica's gate to ground, VB follows through XRVB (104 ohm) and VCAS through the divider's
lower resistor, so every cell is off at both its common-source and its common-gate device; a pfet cuts the
divider from VDD. The lines stay terminated, so the ports keep their match. The cells turn off at their
gates while VCAS still holds their drains, over about 0.5 us, and on enabling VCAS rises ahead of VB, which
the reference charges together with the 1 nF input block. The drain current changes fastest as the
reference falls, at the rate of a full 36 mA ramp over 90 ns, and the middle drain tap then rises 48 mV
above VDD (tt, schematic).

| parameter | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| supply current in power-down, 20 us after EN falls (nA) | <= 10,000 | 1.4 | 2.9 | 1.2 | 1.3 (5.7 at 85 C) |
| S21 in power-down, greatest 0.1-3 GHz (dB) | <= -20 | -53.4 | -55.8 | -52.7 | -52.1 |
| S11 in power-down, greatest 0.1-3 GHz (dB) | <= -8 | -14.22 | -12.80 | -14.77 | -14.72 |
| S22 in power-down, greatest 0.1-3 GHz (dB) | <= -8 | -15.50 | -15.72 | -14.63 | -14.51 |
| enable time, EN rising to a 100 MHz tone within 1 dB of its on-state gain (us) | <= 2 | 1.35 | 1.31 | 1.49 | 1.38 |
| greatest device voltage across EN falling and rising at -3 dBm (V) | <= 1.95 | | | | 1.916 |

The figures come from run B (see Results), on the extracted core. The off current is read at the end of
a 20 us transient after EN falls, at every locked corner and at ff, 85 C, 1.89 V with high resistors. The
enable time runs from EN rising through half its swing, with the reference following it, to the end of
the last 10 ns period whose gain lies more than 1 dB from the on state's, which an ac analysis at the
on-state operating point of the same deck gives. The disable takes about 0.5 us, over which the cells'
current falls. The mode-change transient starts in power-down at ff_cold with the -3 dBm, 2 GHz drive on,
raises EN at 10 ns, lowers it at 1.5 us and ends 150 ns later; its greatest voltage, 1.916 V, lies across
the inverter's pfet as its output dips 26 mV below ground while EN falls, and the cascode of cell 3
reaches 1.901 V late in the enable, when VCAS lags the current.

## Gain modes

GLO high turns each cell's steering device on: a low-vt device of 2.5 times the cascode's width, its
drain on VDD and its source on MID, whose gate the bias holds at VCAS while GLO and EN are both high and
at VSS otherwise. It takes about three quarters of the cell's signal current away from the drain line; the
common-source devices and the input match stay as they are. The figures below are of the schematic core
(`signoff sim signoff/towba.toml sp --at glo=0,1.8 --schematic` and the datasheet's own run), not yet of
the extracted layout.

| parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 1 GHz, high gain (dB) | 12.47 | 9.87 | 13.87 | 14.85 |
| S21 at 1 GHz, low gain (dB) | 0.43 | -1.54 | 1.83 | 1.77 |
| S11 in low gain, greatest 0.1-3 GHz (dB) | -13.84 | -12.56 | -14.37 | -14.32 |
| S22 in low gain, greatest 0.1-3 GHz (dB) | -13.10 | -13.21 | -14.49 | -11.37 |
| GLO switching time (ns) | | | | |

## Results

The table comes from run B, `signoff run signoff/towba.toml` on the commit that carries it: the drawn
core extracted by Magic with capacitance only, in the external parts, at the four locked corners. The
corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors low), ss_cold (ss,
1.71 V, -40 C, high) and ff_cold (ff, 1.89 V, -40 C, high).

| parameter | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, least 0.1-3 GHz (dB) | >= 8 | 12.16 | 9.84 | 13.32 | 14.27 |
| S11, greatest 0.1-3 GHz (dB) | <= -8 | -14.05 | -12.82 | -14.51 | -14.43 |
| S22, greatest 0.1-3 GHz (dB) | <= -8 | -15.92 | -15.71 | -15.26 | -15.61 |
| Rollett mu, least 10 MHz-20 GHz | > 1 | 1.170 | 1.185 | 1.157 | 1.161 |
| noise figure at 1 GHz, from .noise (dB) | <= 8 | 4.73 | 5.95 | 3.75 | 3.61 |
| compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.56 | 0.41 | 0.72 | 0.83 |
| total power (mW) | <= 70 at tt | 65.19 | | | |
| least tone gain in a transient, 0.1, 1 and 3 GHz (dB) | >= 8 | 12.15 | 9.84 | 13.31 | 14.26 |
| odd-mode kick, late over early amplitude | <= 0.01 | 9.7e-10 | 2.8e-10 | 1.0e-9 | 2.4e-9 |
| cell 3's least output conductance to 20 GHz (mS) | > 0 | 0.171 | 0.123 | 0.142 | 0.278 |
| gate termination (ohm) | recorded | 100.4 | 88.0 | 111.2 | 112.1 |

In 20 fixed-seed mismatch samples at tt the least S21 is 12.05 dB, its sigma at 1 GHz 0.038 dB and the
greatest power 67.6 mW. Compression in 20 samples is at most 0.91 dB at ff_cold with a 1.71 V supply
(run B), 0.75 dB at ss_cold and 0.86 dB at ff_cold (doc/mismatch-record.md). Every row also holds at the
six corner crossings of doc/crossings.md; that record and the mismatch record were made before the
power-down devices were added, whose switches are off while EN is high.

Stretch rows: the noise figure at 1 GHz at tt is 4.77 dB against 6 dB (met). S21 at 3 GHz against a
conventional six-cell distributed amplifier of the same cells, bias, decoupling and inductor Q is
-0.02 dB against the +0.5 dB stretch (missed); the reference is a schematic whose wire loads are the
drawn core's tap wiring. With equal cells, tap capacitance and inductor Q, the loss per section doubles
at 100 ohm while the waves cross half as many sections, so both amplifiers lose the same.

## Device voltages at full drive

The kit's documented range for its 1.8 V NMOS and PMOS devices (SkyWater PDK documentation, "Device
Details") is 1.95 V for the drain-source and gate-source voltages, with the body from +0.3 V to -1.95 V
against the source; the gate-drain voltage is held to the same 1.95 V. Every MOS device of the core stays
within it at the specification's -3 dBm drive at 2 GHz. Peaks over the whole 22 ns compression transient
from node voltages of the extracted core, run B, cells 3 and 6 (beside the output):

| device and voltage (V) | tt | ss_hot | ss_cold | ff_cold | ss_cold at 1.89 V |
|---|---|---|---|---|---|
| common-gate, drain-source | 1.689 | 1.553 | 1.814 | 1.820 | 1.905 |
| common-gate, drain-gate (cell 3) | 1.039 | 0.829 | 1.074 | 1.257 | 1.163 |
| common-source, drain-source | 0.865 | 0.750 | 0.745 | 0.994 | 0.849 |
| common-source, gate-source | 1.227 | 1.263 | 1.297 | 1.191 | 1.291 |
| drain tap DL1, peak | 2.553 | 2.303 | 2.559 | 2.814 | 2.753 |

In 20 mismatch samples at ff_cold the common-gate device's peak is 1.80 to 1.84 V. The common-gate
device's source is MID, at most 1.0 V, so its body-source voltage stays within -1.0 V; the common-source
device's source and body are both ground. The bias devices carry DC alone in the on state (the replica
and its cascode under 1.1 V, the divider's cut pfet about 0.01 V from drain to source), and across EN
falling and rising with the drive on at ff_cold every probed device, the inverter, the cut and the
pull-down among them, stays within 1.92 V (Power-down).

Two stresses lie outside that range and are not MOS voltages. The common-gate device's drain is the drain
tap, whose DC level is VDD, and its body is ground, so its drain-to-body junction sees VDD plus the swing,
2.81 V at ff_cold; the kit states no range for a junction in its MOS range, and no bias change can move a
drain that sits on VDD. The drain terminations' resistor bodies sit on the same node. The peaks are read
over the first 22 ns of drive, which lies about 7 mV under the settled peak (an 80 ns run of the schematic
at ff_cold).

## Curves

All from the extracted core, made by `make datasheet` (table in datasheet/curves.md) on the circuits of
run B. The same run writes towba_amp's S-parameters at each locked corner, 10 MHz to 23.7 GHz, as
Touchstone files beside this one, on in high gain (towba_tt.s2p, towba_ss_hot.s2p, towba_ss_cold.s2p,
towba_ff_cold.s2p), on in low gain (towba_lg_tt.s2p and so on) and in power-down (towba_off_tt.s2p and so
on); each file's comment lines say what it holds.

![S-parameters](towba_sparameters.png)

![S-parameters in low gain](towba_sparameters_lg.png)

![Noise figure](towba_noise_figure.png)

The noise figure is estimated from .noise and referred to a 290 K source at every corner. It is highest
at the bottom of the band (7.0 dB at 0.1 GHz at ss_hot), where the gate terminations' noise is least
filtered; the specification bounds it at 1 GHz.

![Gain against drive at 2 GHz](towba_gain_drive.png)

Compression reaches 1 dB at about -0.8 dBm available input at tt and -2.4 dBm at ff_cold.

## Behavioural model

model/towba.va holds the two lines as lumped sections with the inductors' loss, six cells each a
transconductance with a current limit and a drain-voltage knee, with input and output capacitance and
output conductance, and the four terminations. Its parameters are fitted at each corner from block
simulations of the extracted core through its own taps (cell 3's Y-parameters at 1 GHz, two 2 GHz
large-signal runs into 25 and 150 ohm, the termination bench). Agreement with the transistors, from the
model bench at each corner:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 1 GHz, model (dB) | 12.51 | 9.90 | 13.88 | 14.90 |
| S21 at 1 GHz, transistors (dB) | 12.44 | 9.84 | 13.82 | 14.83 |
| model error, limit 0.5 dB (dB) | 0.063 | 0.069 | 0.056 | 0.067 |
| compression at 2 GHz, -3 dBm available, model (dB) | 0.53 | 0.42 | 0.67 | 0.74 |
| compression at 2 GHz, -3 dBm available, transistors (dB) | 0.56 | 0.41 | 0.72 | 0.83 |
| OIP3 at 1 GHz, model (dBm) | 21.4 | 19.9 | 21.7 | 22.5 |

The model compresses 0.05 and 0.10 dB less than the transistors at ss_cold and ff_cold, where the real
cell's drain second harmonic exceeds what its symmetric limit gives. The figures are run B's model bench.

The gain mode is the model's parameter share, the drain line's share of each cell's current: 1 in high
gain, and in low gain the ratio of cell 3's transconductance into its drain tap with GLO high to that with
GLO low, from the same block simulation. The low-gain card also takes the taps' capacitances and output
conductance from that run, since the steering device loosens the cascode's hold on the drain tap (its
conductance rises about tenfold). Its current limit and knee are the high-gain fit's, scaled by the share,
and are not fitted in low gain. On the schematic (model bench):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| drain line's share in low gain | 0.305 | 0.309 | 0.303 | 0.300 |
| S21 at 1 GHz in low gain, model (dB) | 0.35 | -1.58 | 1.76 | 1.63 |
| S21 at 1 GHz in low gain, transistors (dB) | 0.43 | -1.54 | 1.83 | 1.77 |
| model error in low gain (dB) | 0.082 | 0.044 | 0.069 | 0.141 |

## Linearity

The two-tone OIP3 is recorded on the model across the band at each corner (`make oip3`, doc/oip3.md),
two tones 10 MHz apart at -25 dBm available each. It lies between 19.6 dBm (ss_hot, 0.1 GHz) and
22.5 dBm (ff_cold), nearly flat across the band. One transistor run at 1 GHz at tt on the extracted core
reads 21.7 dBm against the model's 21.4 dBm.

![OIP3 against frequency](towba_oip3.png)

## Area

The drawn core's bounding box is 733 um x 206 um (150,972 um2), most of it the 140 pF of MIM decoupling
in four banks at the ends of the cell row. The cell is 33.5 um x 41.3 um.

![Drawn core](towba_core_layout.png)

## Not signed off

- The common-gate devices' drain-to-body junctions and the drain terminations' resistor bodies see VDD
  plus the drain swing (2.81 V at ff_cold); they lie outside the kit's MOS range, as Device voltages
  says. No lifetime or reliability check was run.
- The noise figure is an estimate from .noise of the extracted core, as the specification allows.
- The cascode-gate damping resistor's contacts (5.9 of its 8.1 ohm) are stated in the schematic's r
  parameter, which the kit's model drops, so capacitance-only runs simulate its 2.2 ohm body; the
  resistance record (doc/rc-record.md) holds the stability rows with the contacts.
- With wire and contact resistance extracted as well, S21 was 0.93 dB lower at ss_cold and ff_cold and
  0.72 dB lower at ss_hot (8.74 dB) than the capacitance-only figures, on the bias that took VCAS from the
  reference alone (doc/rc-record.md, not rerun since); the cause is each cell's own source and gate
  resistance. The stability and compression rows recorded with resistance extracted still held.
- The low-gain mode is shown on the schematic only, until the layout with the steering devices is drawn.
- Everything open is listed in signoff/pending.
