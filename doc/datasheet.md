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
device of 40 fingers of 5 um, at 5.75 mA. The common-gate device's gate is fed from VCAS through 1.2 kohm
and held by 2 pF returned to ground through 13.4 ohm in silicon: 2.2 ohm of resistor body, 5.9 ohm of its
contacts and 5.3 ohm of the common-gate device's own gate poly and contacts. The mirror's replica is eight fingers of the cells' own 2 um finger
under a 28-finger low-vt cascode; VCAS = 0.4 VB + 0.6 VDD comes from a divider between the reference pin
and VDD. An inverter and two switches in the bias power the core down (see Power-down). Beside each
cascode a steering device of 2.5 times its width, its drain on VDD, takes most of the cell's signal
current in low gain (see Gain modes).

## Pins

| pin | kind | layer in the core | function |
|---|---|---|---|
| IREF | analog input | met4, south edge | reference current, 1.15 mA sunk into the pin from a source returned to VDD |
| EN | digital input, 1.8 V CMOS | met4, south edge | high to operate, low for power-down; static |
| GLO | digital input, 1.8 V CMOS | met4, south edge | high for low gain, low for high gain; changes with the signal on (see Gain modes) |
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
| supply impedance at VDD | low across 0.1-3 GHz; every figure holds VDD ideal at the core's pin, and the core's own 40 pF of VDD decoupling does not hold it behind a bond wire's inductance |

The bias holds two feedback loops: the VST follower is a unity-gain feedback amplifier, its output VST
being its own inverting input (XOP2's gate), and the replica's gate is fed from its cascode's drain. No
project run shows either loop's stability. The amplifier's own stability is shown at every corner:
Rollett mu of the whole amplifier from 10 MHz to 20 GHz, each cell's output conductance at its drain
tap in the core up to 20 GHz, and the odd mode between the two halves, which the ports cannot excite,
kicked directly.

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
| supply current in power-down, 20 us after EN falls (nA) | <= 10,000 | 2.0 | 3.4 | 1.8 | 1.9 (4.2 at 85 C) |
| S21 in power-down, greatest 0.1-3 GHz (dB) | <= -20 | -58.6 | -60.8 | -58.8 | -57.1 |
| S11 in power-down, greatest 0.1-3 GHz (dB) | <= -8 | -14.23 | -12.82 | -14.78 | -14.73 |
| S22 in power-down, greatest 0.1-3 GHz (dB) | <= -8 | -15.51 | -15.73 | -14.63 | -14.51 |
| enable time, EN rising to a 100 MHz tone within 1 dB of its on-state gain (us) | <= 2 | 1.35 | 1.30 | 1.48 | 1.39 |
| greatest probed device voltage across EN rising, falling at -3 dBm (V) | <= 1.95 |  |  |  | 1.922, 1.920 |

The figures come from run F (see Results), on the extracted core. The off current is read at the end of
a 20 us transient after EN falls, at every locked corner and at ff, 85 C, 1.89 V with high resistors. The
enable time runs from EN rising through half its swing, with the reference following it, to the end of
the last 10 ns period whose gain lies more than 1 dB from the on state's, which an ac analysis at the
on-state operating point of the same deck gives. The disable takes about 0.5 us, over which the cells'
current falls. The mode-change transients run at ff_cold with the -3 dBm, 2 GHz drive on, one run an
edge: the rise starts in power-down, raises EN at 10 ns and ends at 2.0 us; the fall starts in the on
state, lowers EN at 150 ns and ends 150 ns later. The greatest voltage as EN rises, 1.922 V, is the
cascode's drain-source of cells 3 and 6 as the cells come on; as EN falls, 1.920 V, it lies across the
inverter's pfet as its output dips below ground. In power-down the steering gates are held at ground as well.
As EN falls with GLO low, the NAND's series node is left below ground, and XGN1's drain-source then
exceeds the 1.95 V range in power-down until leakage recharges the node. This case fails the range, and
mode_change does not probe it.

## Gain modes

GLO high turns each cell's steering device on: a low-vt device of 2.5 times the cascode's width (100 of
its 5 um fingers), its drain on VDD and its source on MID. Its gate is VST, which a five-device follower
of VCAS in the bias drives while GLO and EN are both high (within -6.9 to +0.7 mV of VCAS over the four
corners, schematic), and a weak pull-down holds at VSS otherwise; the follower's tail returns to VSS,
not to the reference pin. At one current density the two devices share MID's signal current by width,
so the steering devices take about seven tenths of it from the drain line. The common-source devices and
the input match stay as they are. The replica carries a steering device of its own on VST, so that the
cells' current does not rise with MID in low gain: the supply draws 36.53 mA (65.76 mW) in low gain
against 36.30 mA (65.34 mW) in high gain (tt, operating point), and at most 68.65 mW in 20 samples at tt.
Enabling straight into low gain, with GLO at the supply before EN rises, takes 1.06 to 1.37 us (the enable
time's definition, under Power-down). The figures are run F's (see
Results), on the extracted core with GLO at the supply; the GLO transients run at ff_cold with the -3 dBm,
2 GHz drive on, one run for each edge.

| parameter | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 1 GHz, high gain (dB) |  | 12.42 | 9.83 | 13.83 | 14.82 |
| S21 at 1 GHz, low gain (dB) |  | 0.48 | -1.34 | 2.20 | 2.21 |
| gain step at 1 GHz, high less low (dB) | 10 to 14 | 11.95 | 11.17 | 11.63 | 12.62 |
| S21 ripple in low gain, greatest less least 0.1-3 GHz (dB) | <= 2 | 0.68 | 0.84 | 0.72 | 0.68 |
| S11 in low gain, greatest 0.1-3 GHz (dB) | <= -8 | -14.10 | -12.87 | -14.56 | -14.50 |
| S22 in low gain, greatest 0.1-3 GHz (dB) | <= -8 | -13.44 | -13.07 | -14.30 | -13.03 |
| Rollett mu in low gain, least 10 MHz-20 GHz | > 1 | 1.220 | 1.224 | 1.210 | 1.224 |
| cell 3's least output conductance to 20 GHz, low gain (mS) | > 0 | 1.597 | 1.265 | 1.637 | 2.069 |
| odd-mode kick in low gain, late over early amplitude | <= 0.01 | 3.9e-08 | 2.1e-08 | 5.7e-08 | 6.3e-08 |
| compression in low gain at 2 GHz, -3 dBm available (dB) | <= 1 | 0.55 | 0.37 | 0.61 | 0.79 |
| noise figure at 1 GHz in low gain (dB) | recorded | 9.91 | 12.01 | 8.12 | 7.58 |
| power at the operating point, low gain (mW) | <= 70 at tt | 65.76 |  |  |  |
| enable time into low gain, GLO at the supply before EN rises (us) | <= 2 | 1.06 | 1.11 | 1.37 | 1.26 |
| greatest device voltage across GLO falling, rising (V) | <= 1.95 |  |  |  | 1.936, 1.922 |
| drain-line current's 10-90 % ramp, GLO falling, rising (ns) | >= 50 |  |  |  | 117, 96 |
| GLO switching time, edge to 90 % of the drain-line current's change, falling, rising (ns) |  |  |  |  | 140, 392 |

The noise figure rises in low gain because the gate line's terminations and the common-source devices
are unchanged while the gain falls by 12 dB. The switching time is set on purpose: the drain line's DC
current changes by about 26 mA (38 to 12 mA at ff_cold with the drive on), and over 100 ns or more the
choke's kick stays small: as GLO rises the follower slews the gates at about 7 V/us, and as it falls
the 6 um pull-down discharges them alone. The greatest voltage of a GLO edge is the gate-source of the
pfets on HOLD (the follower's supply cut and the inverter's pfet) as HOLD dips below ground when GLO
falls (1.936 V); as GLO rises it is the pull-down's gate-drain (1.922 V). Each peak is the parabola's
vertex through the samples about it, plus 4 mV for the 30 ps step. The steering devices' own peaks are in Device voltages.

## Results

The table comes from run F, `.ci/run` on a clean clone of commit f12a29e on 2026-12-23; run G,
`.ci/run` on a clean clone of commit e188166 on 2026-12-24, whose circuits, layout and benches are those
of the commit that carries it, read every figure of the table the same. Both ran the drawn core extracted
by Magic with capacitance only, in the external parts, at the four locked corners. The corners are tt (1.8 V,
27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors low), ss_cold (ss, 1.71 V, -40 C, high) and
ff_cold (ff, 1.89 V, -40 C, high).

| parameter | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, least 0.1-3 GHz (dB) | >= 8 | 11.86 | 9.59 | 13.05 | 14.03 |
| S11, greatest 0.1-3 GHz (dB) | <= -8 | -14.06 | -12.83 | -14.51 | -14.44 |
| S22, greatest 0.1-3 GHz (dB) | <= -8 | -16.01 | -15.79 | -15.35 | -15.58 |
| Rollett mu, least 10 MHz-20 GHz | > 1 | 1.170 | 1.185 | 1.157 | 1.159 |
| noise figure at 1 GHz, from .noise (dB) | <= 8 | 4.74 | 5.95 | 3.75 | 3.61 |
| compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.58 | 0.41 | 0.74 | 0.88 |
| total power (mW) | <= 70 at tt | 65.34 |  |  |  |
| least tone gain in a transient, 0.1, 1 and 3 GHz (dB) | >= 8 | 11.86 | 9.58 | 13.04 | 14.02 |
| odd-mode kick, late over early amplitude | <= 0.01 | 2.0e-10 | 1.3e-10 | 2.4e-10 | 2.9e-10 |
| cell 3's least output conductance to 20 GHz (mS) | > 0 | 0.163 | 0.124 | 0.143 | 0.233 |
| gate termination (ohm) | recorded | 100.4 | 88.0 | 111.2 | 112.1 |

In 20 fixed-seed mismatch samples at tt the least S21 is 11.77 dB, its sigma at 1 GHz 0.055 dB and the
greatest power 68.2 mW (68.7 mW in low gain). Compression in 20 samples is at most 0.95 dB at ff_cold
with a 1.71 V supply (run F), and 0.77 dB at ss_cold and 0.90 dB at ff_cold on 1.89 V (doc/mismatch-record.md). Every row,
in both modes, also held at the six corner crossings of doc/crossings.md, made on the same circuits. The records made outside CI are listed under Records.

Stretch rows: the noise figure at 1 GHz at tt is 4.74 dB against 6 dB (met). S21 at 3 GHz against a
conventional six-cell distributed amplifier of the same cells, bias, decoupling and inductor Q is
-0.10 dB against the +0.5 dB stretch (missed); the reference is a schematic whose wire loads are the
drawn core's tap wiring. With equal cells, tap capacitance and inductor Q, the loss per section doubles
at 100 ohm while the waves cross half as many sections, so both amplifiers lose the same.

## Device voltages at full drive

The kit's documented range for its 1.8 V NMOS and PMOS devices (SkyWater PDK documentation, "Device
Details") is 1.95 V for the drain-source and gate-source voltages, with the body from +0.3 V to -1.95 V
against the source; the gate-drain voltage is held to the same 1.95 V. Every MOS device of the core stays
within it at the specification's -3 dBm drive at 2 GHz. Peaks over the whole 22 ns compression transient
from node voltages of the extracted core, run F, cells 3 and 6 (beside the output):

| device and voltage (V) | tt | ss_hot | ss_cold | ff_cold | ss_cold at 1.89 V |
|---|---|---|---|---|---|
| common-gate, drain-source | 1.675 | 1.530 | 1.787 | 1.827 | 1.875 |
| common-gate, drain-gate (cell 3) | 1.027 | 0.818 | 1.066 | 1.244 | 1.153 |
| common-source, drain-source | 0.862 | 0.760 | 0.758 | 0.967 | 0.864 |
| common-source, gate-source | 1.227 | 1.262 | 1.297 | 1.192 | 1.291 |
| steering device, off: drain-source or drain-gate (cell 3) | 1.809 | 1.718 | 1.719 | 1.902 | 1.899 |
| drain tap DL1, peak | 2.537 | 2.290 | 2.545 | 2.794 | 2.738 |
| low gain: common-gate, drain-source | 1.131 | 1.090 | 1.197 | 1.178 |  |
| low gain: steering device, drain-source or drain-gate (cell 3) | 1.081 | 1.054 | 1.106 | 1.110 |  |
| low gain: common-source, drain-source | 0.867 | 0.788 | 0.751 | 0.943 |  |
| low gain: drain tap DL1, peak | 1.997 | 1.878 | 1.946 | 2.119 |  |

The steering device's peak in high gain is its drain-gate voltage, VDD over a grounded gate, plus the
supply's ripple. In 20 mismatch samples at ff_cold the common-gate device's peak is 1.81 to 1.86 V. The common-gate
device's source is MID, at most 1.0 V, so its body-source voltage stays within -1.0 V; the common-source
device's source and body are both ground. The bias devices carry DC alone in the on state (the replica
and its cascode under 1.1 V, the divider's cut pfet about 0.01 V from drain to source), and across EN
falling and rising with the drive on at ff_cold every probed device, the inverter, the cut and the
pull-down among them, stays within 1.922 V (Power-down), and across GLO falling and rising every probed
device, the steering devices, the follower's cut and the pull-down among them, within 1.936 V (Gain
modes), each with the 4 mV added for the step. The NAND's XGN1, which mode_change does not probe,
exceeds the range in power-down after EN falls with GLO low (Power-down). The follower carries DC alone,
within the supply.

Two stresses lie outside that range and are not MOS voltages. The common-gate device's drain is the drain
tap, whose DC level is VDD, and its body is ground, so its drain-to-body junction sees VDD plus the swing,
2.79 V at ff_cold; the kit states no range for a junction in its MOS range, and no bias change can move a
drain that sits on VDD. The drain terminations' resistor bodies sit on the same node. The peaks are read
over the first 22 ns of drive, which lies about 7 mV under the settled peak (an 80 ns run of the schematic
at ff_cold).

## Curves

All from the extracted core, made by `make datasheet` on commit 20fcf15 (table in datasheet/curves.md),
whose circuits and layout are run F's. The same run writes
towba_amp's S-parameters at each locked corner, 10 MHz to 23.7 GHz, as Touchstone files beside this one,
on in high gain (towba_tt.s2p, towba_ss_hot.s2p, towba_ss_cold.s2p, towba_ff_cold.s2p), on in low gain
(towba_lg_tt.s2p and so on) and in power-down (towba_off_tt.s2p and so on). The high- and low-gain files
carry the noise parameters of the noise_params bench at its eight frequencies after their S-parameters;
each file's comment lines say what it holds.

![S-parameters](towba_sparameters.png)

![S-parameters in low gain](towba_sparameters_lg.png)

![Noise figure](towba_noise_figure.png)

The noise figure is estimated from .noise and referred to a 290 K source at every corner. It is highest
at the bottom of the band (7.1 dB at 0.1 GHz at ss_hot), where the gate terminations' noise is least
filtered; the specification bounds it at 1 GHz.

![Gain against drive at 2 GHz](towba_gain_drive.png)

The drive sweep runs from -20 to +6 dBm available in both gain modes at tt and at ff_cold, the locked
corner most compressed at -3 dBm in either mode, with one transient of the compression bench's method a
level. Compression reaches 1 dB at -1.0 dBm available at tt and -2.6 dBm at ff_cold in high gain, and at
-0.5 and -2.1 dBm in low gain; Linearity has the output points.

## Noise parameters

At tt on the extracted core, from the noise_params bench of `make datasheet` on commit 20fcf15 (run F's
circuits), which ran it at every locked corner in both modes. NFmin is referred to a 290 K source, Gamma_opt to 50 ohm.

| frequency (GHz) | NFmin (dB) | Gamma_opt | Rn (ohm) | low gain: NFmin (dB) | Gamma_opt | Rn (ohm) |
|---|---|---|---|---|---|---|
| 0.1 | 6.01 | 0.222 at 149.7 deg | 33.1 | 13.64 | 0.174 at 83.5 deg | 318.9 |
| 0.2 | 5.31 | 0.275 at 170.8 deg | 22.5 | 11.75 | 0.096 at 114.5 deg | 175.3 |
| 0.5 | 4.55 | 0.339 at -177.2 deg | 15.6 | 10.26 | 0.085 at 158.1 deg | 112.8 |
| 1 | 4.18 | 0.370 at -169.1 deg | 13.4 | 9.88 | 0.091 at 173.3 deg | 100.5 |
| 1.5 | 4.03 | 0.382 at -162.3 deg | 13.2 | 9.79 | 0.095 at 179.4 deg | 97.7 |
| 2 | 3.94 | 0.387 at -155.9 deg | 13.8 | 9.76 | 0.098 at -176.1 deg | 96.6 |
| 2.5 | 3.88 | 0.387 at -149.6 deg | 14.8 | 9.76 | 0.101 at -172.1 deg | 96.1 |
| 3 | 3.83 | 0.385 at -143.4 deg | 16.1 | 9.77 | 0.104 at -168.2 deg | 96.1 |

Each frequency's fit has rank 4, a condition number of 20.9 and a largest residual of 1.6e-10 dB or less.
The fitted parameters give a 50-ohm source 4.739 dB at 1 GHz in high gain, as the same run's noise bench
reads, and 9.913 dB in low gain, as run F's noise bench does (row lg_noise_figure).
In high gain the optimum source lies below 50 ohm (about 23 ohm at 1 GHz), so a 50-ohm source costs
0.56 dB at 1 GHz; in low gain it sits near 50 ohm (about 42 ohm) and Rn is 7.5 times higher. At 0.1 GHz
the low-gain NFmin is 1 dB above the record made with the divider bias (13.64 against 12.65 dB), and
within 0.02 dB of it from 0.5 GHz up; the steering gate is now driven by the follower, and the cause of
the difference at the bottom of the band was not analysed. The same run
writes these parameters, at every corner, into the high- and low-gain Touchstone files after their
S-parameters.

## Behavioural model

model/towba.va holds the two lines as lumped sections with the inductors' loss, six cells each a
transconductance with a current limit and a drain-voltage knee, with input and output capacitance and
output conductance, and the four terminations. Its parameters are fitted at each corner from block
simulations of the extracted core through its own taps (cell 3's Y-parameters at 1 GHz, two 2 GHz
large-signal runs into 25 and 150 ohm, the termination bench). Agreement with the transistors, from the
model bench at each corner:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 1 GHz, model (dB) | 12.49 | 9.91 | 13.89 | 14.90 |
| S21 at 1 GHz, transistors (dB) | 12.42 | 9.83 | 13.83 | 14.82 |
| model error, limit 0.5 dB (dB) | 0.070 | 0.076 | 0.064 | 0.072 |
| compression at 2 GHz, -3 dBm available, model (dB) | 0.54 | 0.42 | 0.67 | 0.76 |
| compression at 2 GHz, -3 dBm available, transistors (dB) | 0.58 | 0.41 | 0.74 | 0.88 |
| OIP3 at 1 GHz, model (dBm) | 21.3 | 19.9 | 21.8 | 22.3 |

The model compresses 0.07 and 0.11 dB less than the transistors at ss_cold and ff_cold, where the real
cell's drain second harmonic exceeds what its symmetric limit gives. The figures are run F's model bench.

The gain mode is the model's parameter share, the drain line's share of each cell's current: 1 in high
gain, and in low gain the ratio of cell 3's transconductance into its drain tap with GLO high to that with
GLO low, from the same block simulation. The low-gain card also takes the taps' capacitances and output
conductance from that run, since the steering device loosens the cascode's hold on the drain tap (its
conductance rises about tenfold). Its current limit and knee are the high-gain fit's, scaled by the share,
and are not fitted in low gain. From run F's model bench, on the extracted core:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| drain line's share in low gain | 0.304 | 0.320 | 0.320 | 0.296 |
| S21 at 1 GHz in low gain, model (dB) | 0.43 | -1.35 | 2.15 | 2.12 |
| S21 at 1 GHz in low gain, transistors (dB) | 0.48 | -1.34 | 2.20 | 2.21 |
| model error in low gain, limit 0.5 dB (dB) | 0.050 | 0.013 | 0.043 | 0.089 |

## Linearity

None of these figures is gated. The 1 dB compression points at 2 GHz come from the drive sweep of
`make datasheet` on commit 20fcf15, on the extracted core of run F's circuits (see Curves). Each is interpolated linearly
between the two levels about it, 1.5 dB apart, and every one lies inside the sweep; output P1dB is input
P1dB plus the gain at that drive, 1 dB under the small-signal gain.

| mode | corner | small-signal gain at 2 GHz (dB) | input P1dB (dBm) | output P1dB (dBm) |
|---|---|---|---|---|
| high gain | tt | 12.19 | -1.0 | 10.2 |
| high gain | ff_cold | 14.50 | -2.6 | 10.9 |
| low gain | tt | 0.44 | -0.5 | -1.1 |
| low gain | ff_cold | 2.10 | -2.1 | -1.0 |

The least input P1dB in each mode is ff_cold's, and the least output P1dB tt's. The two modes compress
nearly alike at the input, low gain about 0.5 dB later at either corner; the common-source devices and
the gate line are the same in both.

The two-tone intercepts at 1 GHz, tones at 995 and 1005 MHz and -25 dBm available each, come from
`make oip3` on commit 20fcf15 (doc/oip3.md): the transistors are towba_amp with the extracted core at
tt, one 240 ns transient a level; the model is fitted to the same extraction. The gain is the weaker
tone's output power less its available power in the same run, and IIP3 = OIP3 less that gain.

| tt, 1 GHz | gain (dB) | OIP3 (dBm) | IIP3 (dBm) |
|---|---|---|---|
| high gain, transistors (extracted layout) | 12.41 | 21.53 | 9.12 |
| high gain, model | 12.48 | 21.33 | 8.85 |
| low gain, transistors (extracted layout) | 0.47 | 10.59 | 10.13 |
| low gain, model | 0.42 | 10.61 | 10.19 |

On the transistors, -25 and -20 dBm a tone read OIP3 within 0.05 dB of each other in high gain and
0.13 dB in low gain. The model's OIP3 lies 0.20 dB under the transistors' in high gain and 0.02 dB over
in low gain, where its current limit and knee are the high-gain fit's scaled by the drain line's share,
not fitted in low gain. Across the band the model's high-gain OIP3 lies between 19.6 dBm (ss_hot,
0.1 GHz) and 22.3 dBm (ff_cold, 0.5 and 1 GHz), nearly flat; its low-gain OIP3 at 1 GHz lies between
9.3 dBm (ss_hot) and 12.0 dBm (ff_cold), an IIP3 of 9.3 to 10.7 dBm. The transistors were run at tt alone.

![OIP3 against frequency](towba_oip3.png)

## Current density

The kit's average-current limits at Tj = 90 C, from the technology LEF of its sky130_fd_sc_hd library
(nominal corner), are 0.36 mA a cut for mcon, 0.29 for via, 0.48 for via2 and via3 and 2.49 for via4,
and 2.8 mA per um of width for met1 and met2, 6.8 for met3 and met4 and 10.17 for met5. The same file
gives no limit for li1 or licon, so each li1 strip's current and licon count are stated as drawn. Its
RMS limits (met1 and met2 6.1 mA/um, met3 and met4 14.9, met5 22.34) are stated and not held; about
8 mA RMS needs 1.3 um of met1 against 2.3 um for the mean, so they do not bind the cell paths.

`python -m towba.density GDS --run DIR` reads the drawn core and prints, for each DC section of cell 3
and the bias, the limit, the current that crosses it and their ratio, and last `density_ratio_min`. It
follows each net from the top cell's labels (DL1 for cell 3's drain, xc3_mid, VDD, VSS, IREF, and
xbias_off for the bias) and finds each device as the diff under its net's strips. Cuts are counted per
crossing, the cuts that join one pair of shapes, and metal is the least summed width of the net's shapes
on a line across the flow, swept along the section. A pad is held against the fingers it serves, a bus
or column against the taps beyond the line, a stack against the whole cell. The currents are the
compression bench's means over its window at the specification's drive: cell3_drain_ma, the current
into DL1 from its two line sections, and steering_sum_ma, the current into the core's VDD pin less the
drain terminations' share; the core joins every cell's VDD on one strap, so cell 3's steering current is
that sum scaled by its share of the six drains. `--cell-ma` and `--steering-ma` give them by hand.

Every section meets its limit. The compression bench's post step prints the least ratio, which rows
current_density, lg_current_density and current_density_mismatch hold at 1 or more at every corner, in
low gain and in 20 samples at ff_cold. Run F reads 1.18 at ff_cold, MID's met2 up the cascode half of
cell 3, 1.25 in low gain (MID's met2 across to the steering half) and 1.13 at least in the 20 samples;
the bias's IREF and X tracks, which carry the whole reference, now run in four replica rows. doc/current-density.md (`make density-record`) lists every section's limit, current and ratio at
ff_cold in both modes, with each li1 strip's current and licon count. Before the repair of run E's
drawing the least ratio was 0.175, at a row of 4 vias where the drain column stepped from met2 to met1
(doc/design-notes.md).

## Records

Made outside CI, each by its make target on the extracted core:

| record | target | circuits it was made on |
|---|---|---|
| doc/crossings.md, each block's shortest bench at the six corner crossings, both modes | `make crossings` | commit 20fcf15, run F's |
| doc/mismatch-record.md, compression in 20 samples at ss_cold and ff_cold on their own supplies | `make mismatch-record` | commit 20fcf15, run F's |
| doc/rc-record.md, wire and contact resistance against capacitance only, both modes | `make rc-record` | commit 7f95ebf, run F's |
| doc/current-density.md, every DC section's limit, current and ratio at ff_cold | `make density-record` | commit 7f95ebf, run F's |
| doc/oip3.md, the model's two-tone OIP3 and the transistor runs in both modes | `make oip3` | commit 20fcf15, run F's |
| Touchstone files with their noise parameters, and the curves | `make datasheet` | commit 20fcf15, run F's |

The circuits and layout of commits 20fcf15 and 7f95ebf are run F's; 7f95ebf's benches read peaks by the
parabola, which the records' rows do not use. The conventional reference's wire loads (28 fF a gate
tap, 31 fF a drain tap, 7 fF a line end) are the extracted wiring capacitance on GL1, DL1 and GTL of run
F's drawing, the same as run E's to 0.1 fF.

## Cost of verification

`.ci/run` took 1623 s on 8 cores for run F, and the simulations of its two `signoff run`s summed to
166.3 minutes (`python -m towba.cost`, from the run folders, which CI prints); spread over two cores
that sum comes to about 83 minutes of CI's 120, an estimate that no 2-core run has checked. The extracted core holds 1,458 devices, one a finger, since the cascode and the steering
device are drawn in 5 um fingers (40 and 100 a cell); the bias's follower and the replica's steering
device added 59. The longest run is the EN rise at ff_cold, 2.0 us at 30 ps steps, which runs past the
drive's stress peak at 1.66 us. Peaks are read at the vertex of the parabola through the greatest sample
and its neighbours, and the GLO and EN rows add 4 mV for the 30 ps step's own error; the compression
bench steps 4 ps. doc/peak-and-step-record.md checks each transient's step against a finer run of one
case, on the drawing before the follower.

The wider finger's gate poly adds to the cascode gate's damping, which the kit's models (rgatemod = 0)
and the capacitance-only extraction never show: with both gate bars contacted, R_sheet W / (12 L n) is
3.3 ohm for the cascode's 40 fingers of 5 um and its 80 gate licons add 1.9 ohm, so the damping in silicon
is 13.4 ohm; the steering device's is 10.2 ohm. The schematic's r of each damping resistor carries all
of it but the body. Antiphase and cell stability at ff_cold, both modes, on a copy of the extracted
netlist with that r added, read as with the body alone (3.1e-10 and 0.232 mS in high gain), and did not
move with 30 ohm in its place, which bounds the damping budget shown stable.

## Layout and area

The drawn core (`make layout`) places one drawn cell six times in a row, each gate tap on the row's south
edge facing its own drain tap on the north edge, with the bias between the halves, the terminations at
the row's ends with a dummy strip each side, the VB and VDD decoupling in four 100 um MIM banks at the
ends and the VCAS decoupling above the bias. A met5 ground plane covers the core, and every ground (cell
sources, replica source, MIM top plates, tap rings) stacks up to it in place. EN, GLO and IREF leave on
met4 at the south edge. The cell is drawn in two halves of one MIM's width: the cascode half, with the
common-source device's 40 fingers of 2 um under the cascode's two rows of 20 fingers of 5 um, and the
steering half, with the steering device's two rows of 50 fingers of 5 um, its sources joined to MID on
met2 at both source levels and its drains up a 3 um column to a met3 VDD pin that the core takes to its
strap. The VCAS and VST bands run along the cell's top and are bridged over the bias on met4. The bias
holds the replica and its cascode and steering device in four rows, the follower of VCAS in four more,
the power-down and NAND logic, and a p-tap strip across its middle. VB, VCAS,
VST, the MID of cells 1, 3 and 6, the cascode gates of cells 3 and 6, every cell's steering gate and the
bias's OFF and HOLD are labelled in the top cell for the benches' probes, and so is DIVIDER, the node
between the divider and its cut, which the core holds with a 0.5 pF MIM below the VB strap.

The drawn core's bounding box is 946 um x 207 um (196,153 um2, run F), most of it the 140 pF of MIM decoupling
in four banks at the ends of the cell row. The cell is 67 um x 42.8 um.

![Drawn core](towba_core_layout.png)

## Not signed off

- The common-gate devices' drain-to-body junctions and the drain terminations' resistor bodies see VDD
  plus the drain swing (2.79 V at ff_cold); they lie outside the kit's MOS range, as Device voltages
  says. No lifetime or reliability check was run.
- The noise figure and the noise parameters are estimates from .noise of the extracted core, as the
  specification allows; the noise parameters are fitted only inside 0.1-3 GHz.
- The two-tone transistor runs are at tt alone; the other corners' IP3 is the model's.
- The cascode-gate damping resistor's contacts and the gate poly of the wide fingers (11.2 of its 13.4
  ohm) are stated in the schematic's r parameter; Magic writes no r, so capacitance-only runs simulate
  its 2.2 ohm body. Stability at the full value is shown by a scratch run (Cost of verification).
- With wire and contact resistance extracted as well, S21 is 1.05 and 1.06 dB lower at ss_cold and
  ff_cold than the capacitance-only figures (doc/rc-record.md, both modes); the cause is each cell's own
  source and gate resistance. ss_hot was not run with resistance: 9.59 dB less the same 1.06 dB would
  leave 8.5 dB against the 8 dB limit. The stability and compression rows recorded with resistance
  extracted still held, in both modes.
- The GLO transients and the EN transients run at ff_cold alone, the corner of the widest swing and
  the highest supply.
- As EN falls with GLO low, the NAND's series node is left below ground, and XGN1's drain-source then
  exceeds the 1.95 V range in power-down until leakage recharges the node. This case fails the range,
  and mode_change does not probe it.
- The loop stability of the VST follower and of the replica is not shown by any run (Operating
  conditions).
- Everything open is listed in signoff/pending.
