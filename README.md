# TOWBA

TOWBA is a tapped-output branched distributed amplifier: a 0.1 to 3 GHz, 50-ohm gain block for the
receive path of a multi-band radio, built from SKY130 1.8 V devices. The input and output ports sit at
the middle of the gate and drain lines. Each half-line is a 100-ohm lumped LC line of three sections,
ended in 100 ohm of res_high_po, so each port sees two 100-ohm lines in parallel. Six cascode cells are
cross-connected (gate tap k drives drain tap 4-k of the same half), so every path from input to output
crosses three line sections and both halves add in phase at the output. A cascode current mirror sets
the cells' bias from a reference current.

```
             IN --1 nF-- GM                                       mirror: IREF -> VB, VCAS
GTL-100R-VB  |           |
GTL--L/2--GL3--L--GL2--L--GL1--L/2--GM--L/2--GR1--L--GR2--L--GR3--L/2--GTR     gate line
          c3       c2       c1           c4       c5       c6
DTL--L/2--DL3--L--DL2--L--DL1--L/2--DM--L/2--DR1--L--DR2--L--DR3--L/2--DTR     drain line
DTL-100R-VDD                         |                                          DTR-100R-VDD
                         220 nH to VDD, OUT --1 nF-- 50 ohm
c1: GL1 -> DL3   c2: GL2 -> DL2   c3: GL3 -> DL1   (c4-c6 the mirror image)
L = 1.2 nH with Q = 10 at 2 GHz, about 124 fF a tap
```

## Results

All figures come from the schematic (hand-written SPICE with junction areas and estimated wire loads);
no layout exists yet. They were made by run A: `signoff run signoff/towba.toml` on 2026-12-21, the
configuration and sources of the commit that carries this table. The four corners are locked:
tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors low), ss_cold (ss, 1.71 V, -40 C,
high) and ff_cold (ff, 1.89 V, -40 C, high).

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| S21, least 0.1-3 GHz (dB) | >= 8 | 12.18 | 9.60 | 13.53 | 14.27 | met |
| S11, greatest 0.1-3 GHz (dB) | <= -8 | -13.67 | -12.26 | -14.29 | -14.22 | met |
| S22, greatest 0.1-3 GHz (dB) | <= -8 | -15.88 | -15.63 | -15.26 | -15.58 | met |
| Rollett mu, least 10 MHz-20 GHz | > 1 | 1.171 | 1.186 | 1.158 | 1.162 | met |
| noise figure at 1 GHz (dB) | <= 8 | 4.76 | 6.00 | 3.75 | 3.61 | met |
| compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.59 | 0.51 | 0.74 | 0.81 | met |
| total power (mW) | <= 70 at tt | 66.49 | | | | met |
| least tone gain in a transient, 0.1, 1 and 3 GHz (dB) | >= 8 | 12.18 | 9.61 | 13.53 | 14.27 | met |
| S21 in 20 mismatch samples, least (dB) | >= 8 | 11.73 | | | | met |
| S21 at 1 GHz, sigma of 20 mismatch samples (dB) | stretch | 0.18 | | | | recorded |
| noise figure at 1 GHz, typical (dB) | stretch <= 6 | 4.76 | | | | met |
| S21 at 3 GHz over the conventional reference (dB) | stretch >= 0.5 | 0.002 | | | | missed |
| antiphase kick, late over early amplitude | <= 0.01 | 4.2e-10 | 1.9e-10 | 9.7e-10 | 6.4e-10 | met |
| one cell's least output conductance to 20 GHz (mS) | > 0 | 0.20 | 0.17 | 0.16 | 0.30 | met |
| gate termination (ohm) | recorded | 100.4 | 88.0 | 111.2 | 112.1 | recorded |
| model S21 at 1 GHz against the transistors (dB) | <= 0.5 | | | | | not built |

The stretch row against the conventional amplifier is expected to miss: with equal cells, tap capacitance
and inductor Q, the loss per section (w0 Z C / 2Q) doubles at 100 ohm while the waves cross half as many
sections, so both amplifiers lose the same. The reference is `spice/conv_core.spice`, a six-cell 50-ohm
amplifier from the same cells, bias, decoupling and wire loads, kept as a schematic.

Everything not yet built or met is listed in `signoff/pending`, which CI prints.

## Set-up

The S-parameters at typical, written as Touchstone to `build/towba_tt.s2p` with a plot beside it:

    make sparameters

The check that CI runs (unit tests, `signoff run` on each configuration in `signoff/`, and the pending
list):

    make check

`bash .ci/run` installs what the check needs (the Python packages into `.venv`) and then runs `make check`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means every failure is on the pending list) |
| ngspice 45 | every bench |
| SKY130 at `$PDK_ROOT/sky130A` | device models (`libs.tech/combined`) |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest | the measurement package `towba/` and its tests |
| GNU make | the jobs |

## Blocks

| block | file | ports |
|---|---|---|
| towba_cell | `spice/towba_cell.spice` | G D VCAS VSS |
| towba_bias | `spice/towba_bias.spice` | IREF VB VCAS VDD VSS |
| towba_core | `spice/towba_core.spice` | IREF GTL GL3 GL2 GL1 GR1 GR2 GR3 GTR DTL DL3 DL2 DL1 DR1 DR2 DR3 DTR VDD VSS |
| conv_core | `spice/conv_core.spice` | IREF GT G1 G2 G3 G4 G5 G6 D1 D2 D3 D4 D5 D6 DT VDD VSS |
| bench parts | `benches/parts.spice` | line_inductor, rf_choke, dc_block |
| towba_amp | `benches/towba_amp.spice` | IN OUT IREF VDD VSS |
| conv_amp | `benches/conv_amp.spice` | IN OUT IREF VDD VSS |

The cell is a 40-finger, 80 um nfet_01v8 common-source device under a 100-finger, 200 um nfet_01v8_lvt
common-gate device, at 6.0 mA. The bias takes a fixed 150 uA into IREF from a source returned to VDD; a
one-finger replica under a three-finger cascode gives VB, and a separate branch gives VCAS, which holds
the CS drains near 0.5 V. The core carries 80 pF on VB, 10 pF on VCAS, 40 pF on VDD and the four
terminations; the line inductors, the 220 nH choke and the 1 nF DC blocks are bench parts.

## Benches

| bench | deck | prints |
|---|---|---|
| sp | `benches/sp.spice` | s21_min_db s11_max_db s22_max_db mu_min s21_1g_db |
| noise | `benches/noise.spice` | nf_1g_db |
| compression | `benches/compression.spice` | comp_db, with cs_margin, cg_margin and the drain drift |
| function | `benches/function.spice` | gain_db power_mw |
| reference | `benches/reference.spice` | s21_3g_gain_db |
| antiphase | `benches/antiphase.spice` | antiphase_ring_ratio |
| cell | `benches/cell.spice` | cell_gout_min_ms |
| termination | `benches/termination.spice` | r_gate_left_ohm and the other three |

Every bench prints the operating point it starts from, and its post step fails where ngspice reached that
operating point only through its transient fallback. Design history is in `docs/design-notes.md`; the
design review and the run that shows each finding mended are in `doc/design_review.rst` and
`docs/review.md`.
