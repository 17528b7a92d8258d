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
L = 1.2 nH with Q = 10 at 2 GHz
```

## Results

The figures come from the drawn core (`layout/towba_core.py`), extracted by Magic with capacitance only,
in the line inductors, choke and DC blocks of the benches; the model rows come from the Verilog-A model
(`model/towba.va`) fitted to that extraction at each corner. They were made by run B:
`signoff run signoff/towba.toml` as `.ci/run` ran it on a clean clone of commit b3a5027 on 2026-12-22,
whose circuits, layout and benches are those of the commit that carries this table. Low-gain rows hold
GLO at 1.8 V. The four corners are locked: tt (1.8 V, 27 C), ss_hot (ss,
1.71 V, 85 C, resistors and capacitors low), ss_cold (ss, 1.71 V, -40 C, high) and ff_cold (ff, 1.89 V,
-40 C, high). The reference current is 1.15 mA at every corner while EN is high, and off with it.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| S21, least 0.1-3 GHz (dB) | >= 8 | 11.81 | 9.53 | 12.99 | 13.90 | met |
| S11, greatest 0.1-3 GHz (dB) | <= -8 | -14.06 | -12.83 | -14.51 | -14.43 | met |
| S22, greatest 0.1-3 GHz (dB) | <= -8 | -16.03 | -15.80 | -15.35 | -15.75 | met |
| Rollett mu, least 10 MHz-20 GHz | > 1 | 1.170 | 1.185 | 1.157 | 1.161 | met |
| noise figure at 1 GHz, from .noise (dB) | <= 8 | 4.74 | 5.96 | 3.76 | 3.61 | met |
| compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.58 | 0.42 | 0.76 | 0.86 | met |
| total power (mW) | <= 70 at tt | 65.19 | | | | met |
| least tone gain in a transient, 0.1, 1 and 3 GHz (dB) | >= 8 | 11.80 | 9.52 | 12.97 | 13.89 | met |
| S21 in 20 mismatch samples, least (dB) | >= 8 | 11.69 | | | | met |
| power in 20 mismatch samples, greatest (mW) | <= 70 | 67.49 | | | | met |
| compression in 20 mismatch samples at ff_cold and 1.71 V, worst (dB) | <= 1 | | | | 0.932 | met |
| antiphase kick, late over early amplitude | <= 0.01 | 2.2e-10 | 1.4e-10 | 2.7e-10 | 3.4e-10 | met |
| cell 3's least output conductance to 20 GHz, at its drain tap (mS) | > 0 | 0.169 | 0.121 | 0.141 | 0.277 | met |
| cascode's peak drain-source at full drive, cells 3 and 6 (V) | <= 1.95 | 1.679 | 1.542 | 1.806 | 1.813 | met |
| the same at ss_cold with a 1.89 V supply (V) | <= 1.95 | | | 1.895 | | met |
| the same in 20 mismatch samples at ff_cold, greatest (V) | <= 1.95 | | | | 1.827 | met |
| steering device's peak drain-source or drain-gate at full drive, off (V) | <= 1.95 | 1.810 | 1.718 | 1.719 | 1.903 | met |
| supply current in power-down, 20 us after EN falls (uA) | <= 10 | 0.0043 | 0.0059 | 0.0040 | 0.0043 | met |
| the same at ff, 85 C, 1.89 V (uA) | <= 10 | | | | 0.0077 | met |
| S21 in power-down, greatest 0.1-3 GHz (dB) | <= -20 | -61.1 | -63.1 | -60.7 | -60.0 | met |
| S11 in power-down, greatest 0.1-3 GHz (dB) | <= -8 | -14.22 | -12.81 | -14.77 | -14.72 | met |
| S22 in power-down, greatest 0.1-3 GHz (dB) | <= -8 | -15.50 | -15.73 | -14.63 | -14.51 | met |
| enable time, EN rising to a 100 MHz tone within 1 dB of the on state (us) | <= 2 | 1.35 | 1.31 | 1.49 | 1.38 | met |
| greatest device voltage across EN falling and rising at -3 dBm (V) | <= 1.95 | | | | 1.916 | met |
| low gain: S21 at 1 GHz, high-gain less low-gain (dB) | 10 to 14 | 11.97 | 11.37 | 12.01 | 12.97 | met |
| low gain: S21 at 1 GHz (dB) | recorded | 0.44 | -1.58 | 1.77 | 1.82 | recorded |
| low gain: S21 ripple, greatest less least 0.1-3 GHz (dB) | <= 2 | 0.71 | 0.89 | 0.74 | 0.67 | met |
| low gain: S11, greatest 0.1-3 GHz (dB) | <= -8 | -14.11 | -12.88 | -14.56 | -14.50 | met |
| low gain: S22, greatest 0.1-3 GHz (dB) | <= -8 | -13.01 | -13.17 | -14.45 | -11.19 | met |
| low gain: Rollett mu, least 10 MHz-20 GHz | > 1 | 1.223 | 1.221 | 1.207 | 1.243 | met |
| low gain: antiphase kick, late over early amplitude | <= 0.01 | 4.1e-8 | 2.2e-8 | 5.8e-8 | 6.9e-8 | met |
| low gain: cell 3's least output conductance to 20 GHz (mS) | > 0 | 1.757 | 1.228 | 1.591 | 2.819 | met |
| low gain: compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.52 | 0.37 | 0.60 | 0.64 | met |
| low gain: cascode's peak drain-source at full drive (V) | <= 1.95 | 1.143 | 1.097 | 1.205 | 1.187 | met |
| low gain: steering device's peak at full drive (V) | <= 1.95 | 1.086 | 1.063 | 1.120 | 1.103 | met |
| low gain: noise figure at 1 GHz (dB) | recorded | 10.24 | 12.32 | 8.54 | 8.20 | recorded |
| greatest device voltage across GLO rising or falling at -3 dBm (V) | <= 1.95 | | | | 1.932 | met |
| drain-line current's 10-90 % ramp as GLO falls and as it rises (ns) | >= 50 | | | | 118, 295 | met |
| S21 at 1 GHz, sigma of 20 mismatch samples (dB) | stretch | 0.055 | | | | recorded |
| noise figure at 1 GHz, typical (dB) | stretch <= 6 | 4.74 | | | | met |
| S21 at 3 GHz over the conventional reference (dB) | stretch >= 0.5 | -0.125 | | | | missed |
| gate termination (ohm) | recorded | 100.4 | 88.0 | 111.2 | 112.1 | recorded |
| core area, bounding box (um2) | reported | 202,947 | | | | recorded |
| model S21 at 1 GHz against the transistors (dB) | <= 0.5 | 0.072 | 0.076 | 0.063 | 0.078 | met |
| model S21 at 1 GHz (dB) | >= 8 | 12.48 | 9.87 | 13.85 | 14.87 | met |
| model S21 at 1 GHz in low gain against the transistors (dB) | <= 0.5 | 0.056 | 0.017 | 0.050 | 0.114 | met |
| model compression at 2 GHz, -3 dBm available (dB) | <= 1 | 0.54 | 0.44 | 0.68 | 0.75 | met |

The rows from the cascode's peak down to the GLO ramp are the project's own: the kit's documented range
for its 1.8 V devices tops at 1.95 V, the power-down rows hold the mode of the datasheet's "Power-down"
section, and the low-gain rows hold the mode of its "Gain modes" section with the specification's kind of
row at every locked corner. The GLO transients run at ff_cold with the -3 dBm, 2 GHz drive on, one run
for each edge; the 90 % point of the drain-line current comes 141 ns after GLO falls and 516 ns after it
rises. The drawn core itself is judged by run C, `signoff run
signoff/towba_core.toml`: zero errors in Magic's full rules and the kit's KLayout deck, an LVS match, the
extraction that run B simulates, the LEF abstract true of the layout and equal to a fresh build, each of
the four terminations within 85-120 ohm at every corner (88.0 to 112.1 ohm), and both planted faults
caught; run C is the same CI run's. Its verdict is SIGNOFF PASS. Run B's verdict is SIGNOFF
PASS too: every binding row is met at every corner, its three planted faults are caught (a shorted common
source seen by the model, the divider's cut left out in power-down, and the steering device drawn at the
cascode's width, whose step reads 7.78 dB at tt), and only stretch rows miss. `signoff run --release` was
last run before the VCAS divider and the power-down mode, and not on this design.

The stretch row against the conventional amplifier is expected to miss: with equal cells, tap capacitance
and inductor Q, the loss per section (w0 Z C / 2Q) doubles at 100 ohm while the waves cross half as many
sections, so both amplifiers lose the same. It compares the extracted TOWBA core with the conventional
reference `spice/conv_core.spice`, a schematic of the same cells, bias and decoupling whose wire loads
are the tap wiring measured on the drawn core (28 fF a gate tap, 30 fF a drain tap, 7 fF a line end).

Records made outside CI, on the extracted core: `doc/crossings.md` (each block's shortest bench at the
corner crossings, `make crossings`), `doc/mismatch-record.md` (compression in 20 mismatch samples at
ss_cold and ff_cold, `make mismatch-record`), `doc/rc-record.md` (resistance extraction against
capacitance only, `make rc-record`), `doc/oip3.md` (the model's two-tone OIP3 across the band with one
transistor run against it, `make oip3`) and the datasheet's curves and Touchstone files (`make
datasheet`). The datasheet's curves, its Touchstone files and doc/oip3.md were made on commit 00af606,
with the steering devices (its model fit then took a 2 ps step; the model's compression moved by at most
0.0003 dB with the 4 ps step since). The crossings and the mismatch record were made on the circuits of
commit 6e21141, with the VCAS divider and before the power-down and steering devices, and were not rerun;
doc/rc-record.md was made before either change, on the bias that took VCAS from the reference alone. The
datasheet is `doc/datasheet.md`.

Not signed off: the cascode-gate damping resistor's contacts (5.9 ohm of its 8.1 ohm) are stated in the
schematic's r parameter, which the kit's model drops, so capacitance-only runs simulate its 2.2 ohm body.
With wire and contact resistance extracted as well, S21 was 0.7 to 0.9 dB lower than the capacitance-only
figures on the earlier bias (8.74 dB at ss_hot) and every other row recorded in doc/rc-record.md held;
the rows are judged on the capacitance-only extraction, and doc/design-notes.md has the cause. The
drain-to-body junction of each common-gate device sees VDD plus the drain swing (2.79 V at ff_cold), and
the datasheet says why the kit's MOS range does not cover it. Everything not yet built or met is listed in `signoff/pending`, which CI prints.

## Set-up

The S-parameters at typical, written as Touchstone to `build/towba_tt.s2p` with a plot beside it:

    make sparameters

`make datasheet` writes towba_amp's two-port at each locked corner, from the extracted core, as Touchstone
files in `doc/` (`doc/towba_tt.s2p`, `doc/towba_ss_hot.s2p`, ...; `doc/towba_lg_tt.s2p` and so on in low
gain, `doc/towba_off_tt.s2p` and so on in power-down), whose `!` lines say what each holds.

The LEF abstract of towba_core, written by Magic from the drawn core into `lef/towba_core.lef`, which
signoff's lef check holds to the layout and its rebuilt check to a fresh build:

    make lef

The check that CI runs (unit tests, the core drawn by its script and its LEF, `signoff run` on each
configuration in `signoff/`, and the pending list):

    make check

`bash .ci/run` installs what the check needs (the Python packages into `.venv`) and then runs `make check`.
On a clean clone of commit b3a5027 it took 2788 s on 8 cores, over the specification's 30-minute aim; the
row ci_time of `signoff/pending` says why and what was tried.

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
| towba_bias | `spice/towba_bias.spice` | `layout/towba_bias.py` | IREF EN GLO VB VCAS VST VDD VSS |
| towba_core | `spice/towba_core.spice` | `layout/towba_core.py` (with `towba_termination.py`, `towba_decap.py`) | IREF EN GLO GTL GL3 GL2 GL1 GR1 GR2 GR3 GTR DTL DL3 DL2 DL1 DR1 DR2 DR3 DTR VDD VSS |
| conv_core | `spice/conv_core.spice` | none (reference) | IREF GT G1 G2 G3 G4 G5 G6 D1 D2 D3 D4 D5 D6 DT VDD VSS |
| bench parts | `benches/parts.spice` | none | line_inductor, rf_choke, dc_block |
| towba_amp | `benches/towba_amp.spice` | none | IN OUT IREF EN GLO VDD VSS |
| conv_amp | `benches/conv_amp.spice` | none | IN OUT IREF VDD VSS |

The cell is a 40-finger, 80 um nfet_01v8 common-source device under a 100-finger, 200 um nfet_01v8_lvt
common-gate device drawn as two rows of 50, at 5.75 mA. The cascode gate is fed through 1.2 kohm and held
by a 2 pF MIM over the cell, returned to ground through the damping resistor. The bias takes 1.15 mA into
IREF from a source returned to VDD: an eight-finger replica of the cells' own finger under a 28-finger
low-vt cascode gives VB, and a 48 and 32 kohm divider from the reference pin to VDD gives VCAS = 0.4 VB +
0.6 VDD, so that the CS drains rise with the supply. The core carries 80 pF on VB, 10 pF on VCAS, 40 pF on
VDD and the four terminations; the line inductors, the 220 nH choke and the 1 nF DC blocks are bench parts.

EN (1.8 V CMOS, high for on) powers the core down. The reference source is meant to turn off with it, as
a chip's bias generator sharing the enable would, and the benches let it follow EN over 10 ns. One
inverter in the bias drives the only switches: a pull-down on the replica's gate, which takes VB down
through XRVB's 104 ohm and VCAS through XRA after it, so that the cells turn off at their gates while the
cascodes still hold MID, and a pfet that cuts the VCAS divider from VDD. The lines stay terminated. On
enabling, the reference charges VB's 80 pF and the 1 nF input block in about 1 us, the replica stopping it
at its own level, and VCAS rises ahead of VB. The conventional reference ties its bias's EN to VDD.

GLO (1.8 V CMOS, high for low gain) turns on each cell's steering device: 250 fingers of the cascode's own
low-vt 2 um finger, 2.5 times its width, drain on VDD, source on MID, so that the two share MID's signal
current by width at one current density and the drain line keeps about three tenths of it. The bias
drives the steering gates (VST) from a copy of the VCAS divider, four strips of each resistor in parallel,
switched at the reference end by a low-vt transmission gate and cut from VDD by a pfet; a NAND of GLO and
EN with an inverter drives the switches, and a 6 um long pull-down holds VST at ground otherwise. VST
sits within 1.7 mV of VCAS, and the copy's resistance against the gates' capacitance ramps the drain-line
current over 100 ns or more at either edge. The conventional reference ties GLO to ground.

The drawn core (`make layout`, into `build/layout/towba_core.gds`) places one drawn cell six times in a
row, each gate tap on the row's south edge facing its own drain tap on the north edge, with the bias
between the halves, the terminations at the row's ends with a dummy strip each side, the VB and VDD
decoupling in four 100 um MIM banks at the ends and the VCAS decoupling above the bias. A met5 ground
plane covers the core, and every ground (cell sources, replica source, MIM top plates, tap rings) stacks
up to it in place. The bias's power-down devices sit in its own rows, the pfets in an n-well on VDD, and
the divider node's 0.5 pF MIM below the VB strap; EN leaves on met4 at the south edge beside IREF, and
GLO between them. The cell is drawn in two halves of one MIM's width, 67 x 42.8 um: the cascode half as
before, and the steering half with the steering device in five rows of 50 under its gate's own MIM, its
sources joined to MID on met2 at both source levels of the cascode, its drains up a column to a met3 VDD pin
that the core takes to its strap; the VST band runs beside the VCAS band and is bridged over the bias on
met4 as VCAS is. The bias draws the steering gate's switches in rows of their own and XRA2 and XRB2 as a
second bank above the first, of the same strips. VB, VCAS, VST, the MID of cells 1, 3 and 6, the cascode
gates of cells 3 and 6, every cell's steering gate and the bias's OFF, DIVIDER and HOLD are labelled in the
top cell for the benches' probes. `make layout-png` draws `doc/towba_core_layout.png` and
`doc/towba_cell_layout.png`.

![drawn core](doc/towba_core_layout.png)

## Benches

| bench | deck | prints |
|---|---|---|
| sp | `benches/sp.spice` | s21_min_db s11_max_db s22_max_db mu_min s21_1g_db s21_ripple_db, and the operating point with op_power_mw |
| noise | `benches/noise.spice` | nf_1g_db |
| compression | `benches/compression.spice` | comp_db, the drain drift, the least CS and CG drain-source voltages of cell 3, and over the whole run cg_vds_peak (cells 3 and 6) with the CS drain-source and gate-source peaks, the CG drain-gate peak and st_peak_v, the peak of cell 3's steering device; cell3_drain_ma, drain_sum_ma and steering_sum_ma, mean currents over the compression window |
| function | `benches/function.spice` | gain_db power_mw |
| reference | `benches/reference.spice` | s21_3g_gain_db |
| antiphase | `benches/antiphase.spice` | antiphase_ring_ratio |
| cell | `benches/cell.spice` | cell_gout_min_ms |
| termination | `benches/termination.spice` | r_gate_left_ohm and the other three |
| off | `benches/off.spice` | off_supply_ua, 20 us after EN falls |
| off_sp | `benches/off_sp.spice` | the sp figures in power-down, s21_max_db among them |
| enable | `benches/enable.spice` | enable_time_us, on_gain_db |
| mode_change | `benches/mode_change.spice` | device_peak_v and each probed device's peak, across EN rising and falling at full drive |
| gain_step | `benches/gain_step.spice` | s21_high_db s21_low_db gain_step_db at 1 GHz, and vst_offset_mv, VST less VCAS with GLO high |
| glo_change | `benches/glo_change.spice` | device_peak_v and each probed device's peak, steering devices and switches included, line_ramp_ns and glo_settle_ns, across GLO rising or falling at full drive |
| noise_params | `benches/noise_params.spice` | at each of its eight frequencies nfmin_FREQ_db, gamma_opt_mag_FREQ, gamma_opt_deg_FREQ, rn_FREQ_ohm and the fit's fit_rank_FREQ, fit_condition_FREQ and fit_residual_FREQ_db; nfmin_max_db and the fit's worst rank, condition number and residual |

The noise-parameter bench runs .noise at six source impedances at each of 0.1, 0.2, 0.5, 1, 1.5, 2, 2.5
and 3 GHz: Gamma_s = 0, 0.3 at 0 and 90 degrees, 0.5 at 135 and 200 degrees and 0.4 at 300 degrees, each
a noiseless series resistor with a series inductor or capacitor valued for its frequency, since fixed
elements would crowd the points together at the band edges. `python -m towba noiseparams` fits F Gs,
linear in (Gs, Gs^2 + Bs^2, Bs, 1), by least squares at each frequency, and refuses a source set of rank
under 4 or a condition number over 1000 (five points on one circle or line of the admittance plane make
the fit singular; the bench's set gives 20.9) and a largest residual over 0.01 dB. The bench runs in the
datasheet's configuration in both modes, not in CI; doc/datasheet.md has its figures at tt.

`benches/mid_pole.spice`, run by hand with plain ngspice on the schematic cell at tt, prints MID's pole:
25.0 GHz with the steering device off and 36.2 GHz with it on, against 52 GHz for a copy of the cell
without it.

The compression bench's mean currents come from bench-level inductors alone: cell3_drain_ma is the current
into DL1 from its two line sections, drain_sum_ma that of all six drains, and steering_sum_ma the current
into the core's VDD pin less the drain terminations' share, which is the six steering devices' sum with the
bias's own tens of uA. The core joins every cell's VDD on one strap, so cell 3's own steering current
cannot be had without a probe inside the core.

Every other bench ties EN to VDD on its own instance line, and holds GLO at the parameter glo, 0 V unless a
row's `at = {glo = 1.8}` runs it in low gain.

Every bench prints the operating point it starts from, and its post step fails where ngspice reached that
operating point only through its transient fallback. The planted faults are patches in `tests/faults/`,
listed in `signoff/towba_core.toml`. Design history is in `doc/design-notes.md`; the design review and
the run that shows each finding mended are in `doc/design_review.rst`.

## Current density

`python -m towba.density build/layout/towba_core.gds --cell-ma 7.5 --finger-ma 0.1875` reads the drawn
core and prints, for each DC section of cell 3 and the bias, the kit's average-current limit at 90 C (the
technology LEF of the sky130_fd_sc_hd library, nominal corner), the current that crosses the section and
their ratio, and last `density_ratio_min`. `--run` takes the currents from a compression run's folder
instead; cell 3's steering current is then its drain current scaled by the six steering devices' sum over
the six drains, unless `--steering-ma` gives it. li1 and licon have no limit in that file: their rows give
each strip's current and licons as drawn. The RMS limits are stated and not held.

The check follows each net from the top cell's labels (DL1 for cell 3's drain, xc3_mid, VDD, VSS, IREF, and
xbias_off for the bias) and finds each device as the diff under its net's strips, so that a redrawn cell
keeps its sections. Cuts are counted per crossing, the cuts that join one pair of shapes; metal is the
least summed width of the net's shapes on a line across the flow, swept along the section. A pad is held
against the fingers it serves (a dummy serves none), a bus or column against the taps beyond the line, a
stack against the whole cell, and the VDD strap is taken as fed at its label with each cell's steering
current joining at its pin.

On the core of commit 26ffdfd at 7.5 mA a cell (the full-drive mean at ff_cold) the least ratio is 0.155,
at the 4-cut via row under the VCAS and VST bands. The D pin's via, via2 and via3 arrays, the 1.5 um drain
column and its met1, the 0.45 um drain and MID buses, the two vias that take six of the cascode's source
strips into MID, the bias's single via2 cuts on IREF and X and its IREF via3 pair fail too. `signoff sim`
of the compression bench at ff_cold alone, with no mismatch samples, read 6.64 mA for cell 3 at ff_cold in
high gain (least ratio 0.175) and, in low gain, 1.80 mA with about 5.38 mA of steering current (least ratio
0.216, at the steering device's 4-cut row); the other corners and the 20 samples were not run. No project
row holds the ratio yet.
