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
| IREF pin below VDD | at least 0.34 V at every locked corner (0.34 V at ss_cold) |
| source and load | 50 ohm |
| supply current | 36 mA at typical |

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

| parameter | limit | extracted core, one corner |
|---|---|---|
| supply current in power-down, 20 us after EN falls | <= 10 uA, every locked corner and ff at 85 C | 1.4 nA at tt, 5.7 nA at ff and 85 C |
| S21 in power-down, greatest 0.1-3 GHz | <= -20 dB | -53.4 dB at tt |
| S11 and S22 in power-down, greatest 0.1-3 GHz | <= -8 dB | -14.2 and -15.5 dB at tt |
| enable time, EN rising to a 100 MHz tone within 1 dB of its on-state gain | <= 2 us | 1.35 us at tt |
| greatest device voltage across EN falling and rising at -3 dBm | <= 1.95 V at ff_cold | 1.92 V, the cascode's 1.90 V |

The figures are single runs of each bench (`signoff sim signoff/towba.toml BENCH --corner CORNER`); run B
holds the rows at every corner they name.

## Results

The table comes from run B, `signoff run signoff/towba.toml` on the commit that carries it: the drawn
core extracted by Magic with capacitance only, in the external parts, at the four locked corners. The
corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors low), ss_cold (ss,
1.71 V, -40 C, high) and ff_cold (ff, 1.89 V, -40 C, high).

| parameter | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21, least 0.1-3 GHz (dB) | >= 8 | 11.85 | 9.46 | 13.18 | 13.96 |
| S11, greatest 0.1-3 GHz (dB) | <= -8 | -14.01 | -12.65 | -14.57 | -14.49 |
| S22, greatest 0.1-3 GHz (dB) | <= -8 | -15.94 | -15.68 | -15.28 | -15.67 |
| Rollett mu, least 10 MHz-20 GHz | > 1 | 1.171 | 1.187 | 1.158 | 1.163 |
| noise figure at 1 GHz, from .noise (dB) | <= 8 | 4.77 | 6.02 | 3.76 | 3.60 |
| compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.64 | 0.54 | 0.78 | 0.82 |
| total power (mW) | <= 70 at tt | 64.72 | | | |
| least tone gain in a transient, 0.1, 1 and 3 GHz (dB) | >= 8 | 11.85 | 9.46 | 13.17 | 13.96 |
| odd-mode kick, late over early amplitude | <= 0.01 | 8.3e-10 | 3.5e-10 | 1.5e-9 | 1.3e-9 |
| cell 3's least output conductance to 20 GHz (mS) | > 0 | 0.191 | 0.147 | 0.150 | 0.301 |
| gate termination (ohm) | recorded | 100.4 | 88.0 | 111.2 | 112.1 |

In 20 fixed-seed mismatch samples at tt the least S21 is 11.76 dB, its sigma at 1 GHz 0.053 dB and the
greatest power 67.7 mW. Compression in 20 samples is at most 0.88 dB at ff_cold with a 1.71 V supply
(run B), 0.80 dB at ss_cold and 0.84 dB at ff_cold (doc/mismatch-record.md). Every row also holds at the
six corner crossings of doc/crossings.md.

Stretch rows: the noise figure at 1 GHz at tt is 4.77 dB against 6 dB (met). S21 at 3 GHz against a
conventional six-cell distributed amplifier of the same cells, bias, decoupling and inductor Q is
-0.02 dB against the +0.5 dB stretch (missed); the reference is a schematic whose wire loads are the
drawn core's tap wiring. With equal cells, tap capacitance and inductor Q, the loss per section doubles
at 100 ohm while the waves cross half as many sections, so both amplifiers lose the same.

## Curves

All from the extracted core, made by `make datasheet` (table in datasheet/curves.md). The same run writes
towba_amp's S-parameters at each locked corner, 10 MHz to 23.7 GHz, as Touchstone files beside this one:
towba_tt.s2p, towba_ss_hot.s2p, towba_ss_cold.s2p and towba_ff_cold.s2p.

![S-parameters](towba_sparameters.png)

![Noise figure](towba_noise_figure.png)

The noise figure is estimated from .noise and referred to a 290 K source at every corner. It is highest
at the bottom of the band (7.0 dB at 0.1 GHz at ss_hot), where the gate terminations' noise is least
filtered; the specification bounds it at 1 GHz.

![Gain against drive at 2 GHz](towba_gain_drive.png)

Compression reaches 1 dB at about -1.3 dBm available input at tt and -2.2 dBm at ff_cold.

## Behavioural model

model/towba.va holds the two lines as lumped sections with the inductors' loss, six cells each a
transconductance with a current limit and a drain-voltage knee, with input and output capacitance and
output conductance, and the four terminations. Its parameters are fitted at each corner from block
simulations of the extracted core through its own taps (cell 3's Y-parameters at 1 GHz, two 2 GHz
large-signal runs into 25 and 150 ohm, the termination bench). Agreement with the transistors, from the
model bench at each corner:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 1 GHz, model (dB) | 12.19 | 9.53 | 13.73 | 14.58 |
| S21 at 1 GHz, transistors (dB) | 12.13 | 9.46 | 13.67 | 14.51 |
| model error, limit 0.5 dB (dB) | 0.063 | 0.070 | 0.056 | 0.067 |
| compression at 2 GHz, -3 dBm available, model (dB) | 0.62 | 0.58 | 0.73 | 0.71 |
| compression at 2 GHz, -3 dBm available, transistors (dB) | 0.64 | 0.54 | 0.78 | 0.82 |
| OIP3 at 1 GHz, model (dBm) | 20.5 | 18.2 | 21.2 | 22.1 |

The model compresses 0.05 and 0.10 dB less than the transistors at ss_cold and ff_cold, where the real
cell's drain second harmonic exceeds what its symmetric limit gives.

## Linearity

The two-tone OIP3 is recorded on the model across the band at each corner (`make oip3`, doc/oip3.md),
two tones 10 MHz apart at -25 dBm available each. It lies between 18.0 dBm (ss_hot, 0.1 GHz) and
22.1 dBm (ff_cold), nearly flat across the band. One transistor run at 1 GHz at tt on the extracted core
reads 20.9 dBm against the model's 20.4 dBm.

![OIP3 against frequency](towba_oip3.png)

## Area

The drawn core's bounding box is 733 um x 206 um (150,972 um2), most of it the 140 pF of MIM decoupling
in four banks at the ends of the cell row. The cell is 33.5 um x 41.3 um.

![Drawn core](towba_core_layout.png)

## Not signed off

- Device voltages at the drain peak. Under the -3 dBm drive drain tap DL1 peaks at 2.79 V at
  ff_cold (compression bench, run B), which puts more than the 1.8 V devices' rating across the
  common-gate device; no check of device stress was run.
- The noise figure is an estimate from .noise of the extracted core, as the specification allows.
- The cascode-gate damping resistor's contacts (5.9 of its 8.1 ohm) are stated in the schematic's r
  parameter, which the kit's model drops, so capacitance-only runs simulate its 2.2 ohm body; the
  resistance record (doc/rc-record.md) holds the stability rows with the contacts.
- With wire and contact resistance extracted as well, S21 is 0.93 dB lower at ss_cold and ff_cold and
  0.72 dB lower at ss_hot (8.74 dB) than in the results table, which is judged on the capacitance-only
  extraction; the cause is each cell's own source and gate resistance. The stability and compression
  rows recorded with resistance extracted (doc/rc-record.md) still hold.
- Everything open is listed in signoff/pending.
