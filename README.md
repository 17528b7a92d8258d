# TOWBA

TOWBA is a tapped-output branched distributed amplifier: a 0.1 to 3 GHz, 50-ohm gain block for the
receive path of a multi-band radio, built from SKY130 1.8 V devices. The input and output ports sit at
the middle of the gate and drain lines. Each half-line is a 100-ohm lumped LC line of three sections,
ended in 100 ohm of res_high_po, so each port sees two 100-ohm lines in parallel. Six cascode cells are
cross-connected (gate tap k drives drain tap 4-k of the same half), so every path from input to output
crosses three line sections and both halves add in phase at the output. A cascode current mirror sets
the cells' bias from a reference current. EN powers the core down, and GLO steers about seven tenths of
each cell's signal current to VDD for a low-gain mode about 12 dB down. The IP is the drawn core
`towba_core`; the line inductors, the drain choke and the port DC blocks are external parts of stated
value. The datasheet is `doc/datasheet.md`.

```
             IN --1 nF-- GM                                       mirror: IREF -> VB, VCAS
GTL-100R-VB  |           |
GTL--L/2--GL3--L--GL2--L--GL1--L/2--GM--L/2--GR1--L--GR2--L--GR3--L/2--GTR     gate line
          c3       c2       c1           c4       c5       c6
DTL--L/2--DL3--L--DL2--L--DL1--L/2--DM--L/2--DR1--L--DR2--L--DR3--L/2--DTR     drain line
DTL-100R-VDD                         |                                          DTR-100R-VDD
                         220 nH to VDD, OUT --1 nF-- 50 ohm
c1: GL1 -> DL3   c2: GL2 -> DL2   c3: GL3 -> DL1   (c4-c6 the mirror image)
L = 1.2 nH with Q = 10 at 2 GHz
```

## Pins

| pin | kind | function |
|---|---|---|
| IREF | analog input | reference current, 1.15 mA sunk from a source returned to VDD |
| EN | 1.8 V CMOS input | high to operate, low for power-down |
| GLO | 1.8 V CMOS input | high for low gain, low for high gain |
| GTL, GTR | analog | gate-line ends, each with its 100-ohm termination to VB |
| GL3, GL2, GL1, GR1, GR2, GR3 | analog | gate taps of cells 3, 2, 1, 4, 5, 6 |
| DL1, DL2, DL3, DR3, DR2, DR1 | analog | drain taps |
| DTL, DTR | analog | drain-line ends, each with its 100-ohm termination to VDD |
| VDD, VSS | supply | 1.71 to 1.89 V; ground |

## Results

The figures come from the drawn core (`layout/towba_core.py`), extracted by Magic with capacitance only,
in the benches' line inductors, choke and DC blocks; the model rows come from the Verilog-A model
(`model/towba.va`) fitted to that extraction at each corner. They were made by run F: `.ci/run` on a clean
clone of commit f12a29e on 2026-12-23. Run G, `.ci/run` on a clean clone of commit e188166 on 2026-12-24
with an empty HOME, whose circuits, layout and benches are those of the commit that carries this table,
read every figure of the table the same. Low-gain rows hold GLO at the supply. The four corners are locked: tt (1.8 V, 27 C), ss_hot
(ss, 1.71 V, 85 C, resistors and capacitors low), ss_cold (ss, 1.71 V, -40 C, high) and ff_cold (ff,
1.89 V, -40 C, high).

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| S21, least 0.1-3 GHz (dB) | >= 8 | 11.86 | 9.59 | 13.05 | 14.03 | met |
| S11, greatest 0.1-3 GHz (dB) | <= -8 | -14.06 | -12.83 | -14.51 | -14.44 | met |
| S22, greatest 0.1-3 GHz (dB) | <= -8 | -16.01 | -15.79 | -15.35 | -15.58 | met |
| Rollett mu, least 10 MHz-20 GHz | > 1 | 1.170 | 1.185 | 1.157 | 1.159 | met |
| noise figure at 1 GHz, from .noise (dB) | <= 8 | 4.74 | 5.95 | 3.75 | 3.61 | met |
| compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.58 | 0.41 | 0.74 | 0.88 | met |
| total power (mW) | <= 70 at tt | 65.34 |  |  |  | met |
| least tone gain in a transient, 0.1, 1 and 3 GHz (dB) | >= 8 | 11.86 | 9.58 | 13.04 | 14.02 | met |
| S21 in 20 mismatch samples, least (dB) | >= 8 | 11.77 |  |  |  | met |
| power in 20 mismatch samples, greatest (mW) | <= 70 | 68.19 |  |  |  | met |
| compression in 20 mismatch samples at ff_cold and 1.71 V, worst (dB) | <= 1 |  |  |  | 0.950 | met |
| antiphase kick, late over early amplitude | <= 0.01 | 2.0e-10 | 1.3e-10 | 2.4e-10 | 2.9e-10 | met |
| cell 3's least output conductance to 20 GHz, at its drain tap (mS) | > 0 | 0.163 | 0.124 | 0.143 | 0.233 | met |
| cascode's peak drain-source at full drive, cells 3 and 6 (V) | <= 1.95 | 1.675 | 1.530 | 1.787 | 1.827 | met |
| the same at ss_cold with a 1.89 V supply (V) | <= 1.95 |  |  | 1.875 |  | met |
| the same in 20 mismatch samples at ff_cold, greatest (V) | <= 1.95 |  |  |  | 1.859 | met |
| steering device's peak drain-source or drain-gate at full drive, off (V) | <= 1.95 | 1.809 | 1.718 | 1.719 | 1.902 | met |
| supply current in power-down, 20 us after EN falls (uA) | <= 10 | 0.0020 | 0.0034 | 0.0018 | 0.0019 | met |
| the same at ff, 85 C, 1.89 V (uA) | <= 10 |  |  |  | 0.0042 | met |
| S21 in power-down, greatest 0.1-3 GHz (dB) | <= -20 | -58.6 | -60.8 | -58.8 | -57.1 | met |
| S11 in power-down, greatest 0.1-3 GHz (dB) | <= -8 | -14.23 | -12.82 | -14.78 | -14.73 | met |
| S22 in power-down, greatest 0.1-3 GHz (dB) | <= -8 | -15.51 | -15.73 | -14.63 | -14.51 | met |
| enable time, EN rising to a 100 MHz tone within 1 dB of the on state (us) | <= 2 | 1.35 | 1.30 | 1.48 | 1.39 | met |
| greatest probed device voltage across EN rising or falling at -3 dBm (V) | <= 1.95 |  |  |  | 1.922 | met |
| low gain: S21 at 1 GHz, high-gain less low-gain (dB) | 10 to 14 | 11.95 | 11.17 | 11.63 | 12.62 | met |
| low gain: S21 ripple, greatest less least 0.1-3 GHz (dB) | <= 2 | 0.68 | 0.84 | 0.72 | 0.68 | met |
| low gain: S11, greatest 0.1-3 GHz (dB) | <= -8 | -14.10 | -12.87 | -14.56 | -14.50 | met |
| low gain: S22, greatest 0.1-3 GHz (dB) | <= -8 | -13.44 | -13.07 | -14.30 | -13.03 | met |
| low gain: Rollett mu, least 10 MHz-20 GHz | > 1 | 1.220 | 1.224 | 1.210 | 1.224 | met |
| low gain: antiphase kick, late over early amplitude | <= 0.01 | 3.9e-08 | 2.1e-08 | 5.7e-08 | 6.3e-08 | met |
| low gain: cell 3's least output conductance to 20 GHz (mS) | > 0 | 1.597 | 1.265 | 1.637 | 2.069 | met |
| low gain: compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.55 | 0.37 | 0.61 | 0.79 | met |
| low gain: cascode's peak drain-source at full drive (V) | <= 1.95 | 1.131 | 1.090 | 1.197 | 1.178 | met |
| low gain: steering device's peak at full drive (V) | <= 1.95 | 1.081 | 1.054 | 1.106 | 1.110 | met |
| low gain: noise figure at 1 GHz (dB) | recorded | 9.91 | 12.01 | 8.12 | 7.58 | recorded |
| low gain: power at the operating point (mW) | <= 70 at tt | 65.76 |  |  |  | met |
| low gain: power in 20 mismatch samples, greatest (mW) | <= 70 | 68.65 |  |  |  | met |
| low gain: enable time, GLO at the supply before EN rises (us) | <= 2 | 1.06 | 1.11 | 1.37 | 1.26 | met |
| current density: least ratio of the kit's limit to the mean current at full drive, DC paths of cell 3 and the bias | >= 1 | 1.25 | 1.30 | 1.23 | 1.18 | met |
| the same in 20 mismatch samples at ff_cold, least | >= 1 |  |  |  | 1.13 | met |
| low gain: current density, least ratio | >= 1 | 1.36 | 1.47 | 1.37 | 1.25 | met |
| greatest device voltage across GLO rising or falling at -3 dBm (V) | <= 1.95 |  |  |  | 1.936 | met |
| drain-line current's 10-90 % ramp as GLO falls and as it rises (ns) | >= 50 |  |  |  | 117, 96 | met |
| S21 at 1 GHz, sigma of 20 mismatch samples (dB) | stretch | 0.055 |  |  |  | recorded |
| noise figure at 1 GHz, typical (dB) | stretch <= 6 | 4.74 |  |  |  | met |
| S21 at 3 GHz over the conventional reference (dB) | stretch >= 0.5 | -0.105 |  |  |  | missed |
| gate termination (ohm) | recorded | 100.4 | 88.0 | 111.2 | 112.1 | recorded |
| core area, bounding box (um2) | reported | 196,153 |  |  |  | recorded |
| model S21 at 1 GHz against the transistors (dB) | <= 0.5 | 0.070 | 0.076 | 0.064 | 0.072 | met |
| model S21 at 1 GHz (dB) | >= 8 | 12.49 | 9.91 | 13.89 | 14.90 | met |
| model S21 at 1 GHz in low gain against the transistors (dB) | <= 0.5 | 0.050 | 0.013 | 0.043 | 0.089 | met |
| model compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.54 | 0.42 | 0.67 | 0.76 | met |

Run F ends SIGNOFF PASS on both configurations. `signoff/towba.toml` meets every binding and project row
at every corner and catches its four planted faults (a 30-finger common-source device, whose model S21
falls to 7.56 dB at ss_hot; the divider's cut left out, 16.7 to 20.6 uA in power-down; the steering
device at the cascode's width, a 7.12 to 8.39 dB step; the drain's via row drawn as one row of cuts,
a current-density ratio of 0.39). `signoff/towba_core.toml` finds zero DRC errors (Magic's full rules and
the kit's KLayout deck), an LVS match, each termination within 85-120 ohm and the LEF abstract true to
the layout, and catches both of its faults. Only stretch rows miss. Outside the rows, XGN1's drain-source
exceeds the 1.95 V range in power-down after EN falls with GLO low, a case that mode_change does not
probe, and no run shows the bias's two feedback loops stable (doc/datasheet.md). Run F took 1623 s on 8
cores, and its simulations summed to 166.3 minutes over both configurations (the longest, the EN rise at
ff_cold, 1114 s). Run G also ends SIGNOFF PASS on both configurations, with `signoff/towba_core.toml`
holding the bias drawn on its own (`layout/towba_bias.py`) to its schematic as well: zero DRC errors
and an LVS match. It took 1341 s on 8 cores, with 132.4 minutes of simulation summed (the longest, the
EN rise at ff_cold, 931 s). The EN and GLO rows read each peak at the vertex of the parabola through the samples
about it and add 4 mV for the 30 ps step (doc/peak-and-step-record.md). The datasheet says what each project row holds, which records were made outside CI
and on which circuits, how each view was made, and what is not signed off; everything not yet built or
met is listed in `signoff/pending`, which CI prints.

## Set-up

The S-parameters at typical, written as Touchstone to `build/towba_tt.s2p` with a plot beside it:

    make sparameters

`make datasheet` writes towba_amp's two-port at each locked corner and mode, from the extracted core, as
Touchstone files in `doc/` with the noise parameters in the on-state files; `make oip3` and `make
density-record` write doc/oip3.md and doc/current-density.md; `make lef` writes the LEF abstract
`lef/towba_core.lef`, which signoff holds to the layout and to a fresh build. The check that CI runs (unit
tests, the core drawn by its script and its LEF, `signoff run` on both configurations side by side, the
summed simulation time of their run folders, and the pending list):

    make check

`bash .ci/run` installs what the check needs (the Python packages into `.venv`) and then runs `make check`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means every failure is on the pending list) |
| ngspice 45 | every bench |
| Magic and Netgen | DRC, extraction and LVS, as `signoff` runs them; the LEF abstract (`layout/lef.tcl`) |
| SKY130 at `$PDK_ROOT/sky130A` | device models (`libs.tech/combined`), DRC decks |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest and klayout | the measurement package `towba/` and its tests; the layout scripts in `layout/` (klayout.db) |
| GNU make | the jobs |

## Blocks

| block | schematic | layout | ports |
|---|---|---|---|
| towba_cell | `spice/towba_cell.spice` | `layout/towba_cell.py` | G D VCAS VST VDD VSS |
| towba_bias | `spice/towba_bias.spice` | `layout/towba_bias.py` | IREF EN GLO VB VCAS VST DIVIDER VDD VSS |
| towba_core | `spice/towba_core.spice` | `layout/towba_core.py` (with `towba_termination.py`, `towba_decap.py`) | IREF EN GLO GTL GL3 GL2 GL1 GR1 GR2 GR3 GTR DTL DL3 DL2 DL1 DR1 DR2 DR3 DTR VDD VSS |
| conv_core | `spice/conv_core.spice` | none (reference) | IREF GT G1 G2 G3 G4 G5 G6 D1 D2 D3 D4 D5 D6 DT VDD VSS |
| bench parts | `benches/parts.spice` | none | line_inductor, rf_choke, dc_block |
| towba_amp | `benches/towba_amp.spice` | none | IN OUT IREF EN GLO VDD VSS |
| conv_amp | `benches/conv_amp.spice` | none | IN OUT IREF VDD VSS |

The cell, the bias, the drawn core and the two modes are described in the datasheet. Magic writes one
device a finger, so the cascode and the steering device are drawn in 5 um fingers, 40 and 100 a cell,
which keeps the extracted core to 1,399 devices. `make layout-png` draws `doc/towba_core_layout.png`
and `doc/towba_cell_layout.png`.

![drawn core](doc/towba_core_layout.png)

## Benches

| bench | deck | prints |
|---|---|---|
| sp | `benches/sp.spice` | s21_min_db s11_max_db s22_max_db mu_min s21_1g_db s21_ripple_db, and the operating point with op_power_mw |
| noise | `benches/noise.spice` | nf_1g_db |
| compression | `benches/compression.spice` | comp_db, the drain drift, the least CS and CG drain-source voltages of cell 3, and over the whole run cg_vds_peak (cells 3 and 6) with the CS drain-source and gate-source peaks, the CG drain-gate peak and st_peak_v, the peak of cell 3's steering device; cell3_drain_ma, drain_sum_ma and steering_sum_ma, mean currents over the compression window, and from its post step density_ratio_min, the least ratio of the kit's current-density limit to those currents over the drawn core's DC paths |
| function | `benches/function.spice` | gain_db power_mw |
| reference | `benches/reference.spice` | s21_3g_gain_db |
| antiphase | `benches/antiphase.spice` | antiphase_ring_ratio |
| cell | `benches/cell.spice` | cell_gout_min_ms |
| termination | `benches/termination.spice` | r_gate_left_ohm and the other three |
| off | `benches/off.spice` | off_supply_ua, 20 us after EN falls |
| off_sp | `benches/off_sp.spice` | the sp figures in power-down, s21_max_db among them |
| enable | `benches/enable.spice` | enable_time_us, on_gain_db |
| mode_change | `benches/mode_change.spice` | device_peak_v and each probed device's peak, across EN rising or falling at full drive, one run an edge |
| gain_step | `benches/gain_step.spice` | s21_high_db s21_low_db gain_step_db at 1 GHz, and vst_offset_mv, VST less VCAS with GLO high |
| glo_change | `benches/glo_change.spice` | device_peak_v and each probed device's peak, steering devices and switches included, line_ramp_ns and glo_settle_ns, across GLO rising or falling at full drive |
| noise_params | `benches/noise_params.spice` | at each of its eight frequencies nfmin_FREQ_db, gamma_opt_mag_FREQ, gamma_opt_deg_FREQ, rn_FREQ_ohm and the fit's fit_rank_FREQ, fit_condition_FREQ and fit_residual_FREQ_db; nfmin_max_db and the fit's worst rank, condition number and residual |

Every bench prints the operating point it starts from, and its post step fails where ngspice reached that
operating point only through its transient fallback. Benches tie EN to VDD on their instance line, but
for the power-down benches, and hold GLO at the parameter glo times the supply: 0 unless a row's `at = {glo = 1}` runs them in low gain,
with GLO at the supply. The planted faults are patches in `tests/faults/`. Design history is in
`doc/design-notes.md`; the design review and the run that shows each finding mended are in
`doc/design_review.rst`.
