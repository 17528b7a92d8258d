Design review
=============

The plan was reviewed twice before the work it covers: once before any circuit existed, and once on the
drawn core and the model (L1-L5), each time by reading the specification, the plan and the locked limits
and by hand calculation. A second reading of the first plan added case S1. The two repairs B1 and B2
came from a review of the landed schematic by simulation. A third review, of the voltage range and the
power-down and low-gain modes, gave M1 to M5, and the review of the drawn core that led to it found the
cascode over the kit's range (V1). M2 belongs to the low-gain mode, built since. A fourth review, of
the current density, the records on the final circuits, the integrator's linearity and noise views and
the cost of verification, gave N1 to N5, and the review of the modes that led to it found E1 to E3.
Each case below held for the plan; the fix is
what the design now does, and the last column names the test or run that covers it, with its figure.

Run F is ``.ci/run`` on a clean clone of commit f12a29e (2026-12-23): ``signoff run`` on
``signoff/towba.toml``, the drawn core with 5 um cascode and steering fingers, its DC paths within the
kit's current-density limits and the steering gate driven by a follower of VCAS, extracted with capacitance only at the four locked corners (tt, ss_hot,
ss_cold, ff_cold) with the model fitted to it at each corner, and on ``signoff/towba_core.toml`` (drc,
lvs, pex, the LEF abstract, the termination rows and the planted faults). It is the run behind the
README's results table. Run E was the same on commit 2c80376, before the follower, run D on commit 6fa27ca,
before the current-density repair, and run B on commit b3a5027, whose cascode and steering device had 2 um
fingers.
The records are ``doc/crossings.md`` (``make crossings``), ``doc/mismatch-record.md``
(``make mismatch-record``) and ``doc/rc-record.md`` (``make rc-record``), each on the extracted core.
Unit tests are those of ``tests/``, run by ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - R1
     - At ss_cold and ff_cold the gain is highest, so at -3 dBm the drain swings about 1 V peak with
       second harmonic and DC drop on top, and the CS and CG devices run out of headroom; compression
       had been budgeted at the lowest-gain corner.
     - serious
     - Headroom budgeted at the high-gain corners; low-vt cascode 2.5 times the CS width; VCAS set from
       the reference current above the replica; fixed reference chosen by simulation.
     - Compression bench at every corner (run F): 0.41 to 0.88 dB, worst at ff_cold. Crossings (``make
       crossings`` on run F's circuits): every row met at all six crossings in both modes, compression
       at most 0.93 dB (ff, -40 C, 1.71 V).
   * - R2
     - The S21 budget at ss_hot left out the low terminations on the gate line and the cascodes' drain
       loading, so 23 mS a cell gave about 8.4 dB, not 9.
     - serious
     - gm of 25 mS a cell at ss_hot, from a wider CS device at the same current.
     - sp bench at ss_hot (run F): 9.59 dB, 1.59 dB over the limit.
   * - R3
     - The choke and the DC block settle over 9 and 44 ns, and the drive's rectified current sags the
       drain line, so a 20 ns transient never reaches steady state.
     - serious
     - DFT over the last 16 whole cycles with the window's trend fitted out; drain drift printed; 30 ns
       of pre-roll in the function bench.
     - Compression bench (run F): drain drift across the window under 6 mV at every corner.
       DFT unit tests with a tone on a ramp (``tests/test_tones.py``).
   * - R4
     - The res_high_po contact head makes a single 100-ohm strip too short, and the terminations span
       about 88 to 117 ohm over the corners.
     - serious
     - Four 400-ohm strips a termination (eight for 50 ohm), drawn alike with a dummy strip each side;
       budgets use the corner values.
     - Termination rows of run F, each of the four drawn terminations held to 85-120 ohm: 100.4 ohm tt,
       88.0 ss_hot, 111.2 ss_cold, 112.1 ff_cold. S11 at most -12.8 dB and S22 at most -15.3 dB (run F).
   * - R5
     - The plan's reason for TOWBA beating the conventional amplifier was wrong: with equal cells, tap
       capacitance and inductor Q both lose the same in their lines.
     - serious
     - Plan corrected; the stretch row is expected to print unmet. The reference is the same cells,
       bias and decoupling with a 50-ohm line, kept as a schematic whose wire loads are the drawn core's
       measured tap wiring.
     - Reference bench at tt (run F), extracted TOWBA against the schematic reference: -0.105 dB at
       3 GHz against the +0.5 dB stretch row, printed unmet.
   * - R6
     - ngspice makes resistor noise at the circuit temperature, so the noise figure at the hot and cold
       corners is not referred to 290 K, and the load's noise adds to it; KLU refuses .noise.
     - serious
     - Noiseless source and load, 4 k T0 Rs added in the measurement, sparse solver.
     - Unit test of a matched 6 dB pad at 85 C (``tests/test_noise.py``): 6.726 dB against
       10 log(1 + 3 x 358.15/290). Noise bench (run F): 4.74 dB tt, 5.95 dB ss_hot.
   * - R7
     - Capacitance-only extraction hides common ground resistance, which degenerates six cells at once.
     - serious
     - A met5 ground plane over the whole core, each cell's source band stacked up to it in place, the
       replica's source on the same ground; the resistance record compares the two extractions.
     - doc/rc-record.md (``make rc-record`` on run F's circuits): with resistance extracted S21 falls
       1.05 and 1.06 dB at ss_cold and ff_cold (12.00 and 12.97 dB), compression 0.70 and 0.76 dB, mu
       1.154 and 1.156; ss_hot was not run with resistance, and 9.59 dB less the same 1.06 dB would leave
       8.5 dB, over 8 dB. The loss is each cell's own source and gate resistance, not shared ground
       (doc/design-notes.md).
   * - R8
     - Port mu cannot see one middle cell oscillate above the lines' cut-off.
     - minor
     - Each cell's output conductance checked to 20 GHz, now on the extracted core through its drain tap.
     - Cell bench at every corner (run F): least 0.124 mS (ss_hot), 1.265 mS in low gain; mu at least
       1.157 (ss_cold), 1.210 in low gain.
   * - R9
     - The power budget's arithmetic was wrong.
     - minor
     - Budget restated; power measured with the reference current included.
     - Function bench at tt (run F): 65.3 mW; sp bench at tt in low gain 65.8 mW.
   * - R10
     - A failed operating point falls back to a transient one without notice.
     - minor
     - Every bench prints its operating point, and its post step fails on the fallback.
     - Every bench of runs B, D, E and F; unit test of the log check (``tests/test_oplog.py``).
   * - S1
     - Left and right halves oscillating in antiphase leave both ports still, so no S-parameter or
       port-driven transient sees them, and an oscillating amplifier could meet every row.
     - serious
     - Antiphase kick of every tap at every corner, with a row on the decay of its ringing.
     - Antiphase bench (run F): late over early at most 2.9e-10 (ff_cold), 6.3e-8 in low gain. On the first drawn core it grew
       (8.6 at ss_cold), which the row caught; doc/design-notes.md has the cause and fix.
   * - B1
     - Bias mismatch: the one-finger replica set all six cells, so 20 samples at tt spanned 32.4 to
       41.1 mA of supply (one sample over 70 mW), and MID spanned 0.45 to 0.61 V.
     - serious
     - Eight-finger replica of the cells' own finger and a VCAS taken as VB plus the reference current
       through 230 ohm, with no separate branch; reference 1.15 mA.
     - Row power_mismatch (run F): 63.2 to 68.2 mW over 20 samples at tt (63.6 to 68.6 mW in low gain,
       row lg_power_mismatch); S21 sigma 0.055 dB (row s21_spread).
   * - B2
     - Compression at the crossings: 0.88 dB at ff, -40 C, 1.71 V, and 1.11 dB in a mismatch sample there;
       1.04 dB at ss_cold in mismatch.
     - serious
     - The bias repair of B1, which took MID's spread from 35 mV to about 3 mV.
     - Row compression_crossing_mismatch (run F): worst of 20 samples 0.950 dB at ff_cold and 1.71 V.
       doc/mismatch-record.md (``make mismatch-record`` on run F's circuits): worst of 20 samples
       0.765 dB at ss_cold and 0.902 dB at ff_cold on 1.89 V.
   * - L1
     - The benches were written for the hierarchical schematic: device probes and subcircuit node names
       vanish in the flat extracted core, the cell bench stayed a schematic, and the reference would
       have compared extracted TOWBA with a schematic without saying so.
     - serious
     - Margins from node voltages only; VB, VCAS, the MID of cells 1, 3 and 6, the cascode gates of cells
       3 and 6 and the bias's inverted enable and divider node labelled in the top cell;
       the cell bench drives cell 3's drain tap in the extracted core; the reference row's views are
       stated (extracted TOWBA, schematic reference with the drawn core's tap wiring).
     - Every bench of run F ran on the extracted core at every corner; under the layout fault of run F,
       lvs fails as planted.
   * - L2
     - Once the core is drawn, a circuit fault patched into spice/ alone is never simulated.
     - serious
     - The circuit fault is planted in both the schematic and the layout script, rebuilt by
       ``make -B layout``.
     - Run F's faults in towba_core.toml: three-strip terminations (schematic and layout) fail the termination rows
       (149 ohm at ff_cold); standard-vt cascode (layout alone) fails lvs. In towba.toml: a 30-finger
       common-source device (schematic and layout) takes the model's S21, fitted to cell 3, below the
       8 dB of row model_s21 (7.56 dB at ss_hot); the divider's cut pfet left out (schematic and layout)
       takes the power-down current over row off_current's 10 uA (16.7 to 20.6 uA at the four corners);
       the steering device at the cascode's width (schematic and layout) takes the low-gain step under
       row lg_gain_step's 10 dB (7.12 to 8.39 dB); the drain's via row drawn over 0.4 um (layout alone)
       takes row current_density to 0.39.
   * - L3
     - The cascode gate's 8-ohm damping is about 38 ohm in silicon once its poly contacts count.
     - serious
     - Drawn as two 8.75 x 0.8 um halves with 100 contacts an end: 2.2 ohm of body and 5.9 ohm of
       contacts, 8.1 ohm by resistance extraction; the schematic states the contacts in r, which
       Magic's extraction does not write, so capacitance-only runs see 2.2 ohm.
     - doc/rc-record.md (``make rc-record`` on run F's circuits), resistance extracted: antiphase ratio
       4.2e-4 and 4.1e-4 at ss_cold and ff_cold (2.4e-10 and 2.9e-10 with capacitance only), 1.6e-3 and
       1.8e-3 in low gain; cell conductance 0.132 and 0.208 mS (1.43 and 1.83 in low gain); mu 1.154 and
       1.156, all within their rows.
   * - L4
     - The model's limit taken from a DC sweep cannot reproduce the compression.
     - serious
     - The cell's current limit and drain knee are fitted from 2 GHz runs of the extracted core driven
       through cell 3's gate tap, its drain tap loaded by 25 and by 150 ohm; the model bench prints the
       model's compression beside the transistors'.
     - Model bench (run F): model against transistor compression 0.54/0.58 dB tt, 0.42/0.41 ss_hot,
       0.67/0.74 ss_cold, 0.76/0.88 ff_cold. doc/oip3.md (``make datasheet``, commit 00af606): the
       model's OIP3 at 1 GHz at tt 21.3 dBm against 21.5 dBm from a transistor two-tone run on the
       extracted core.
   * - L5
     - CI time grows far past 30 minutes once extracted.
     - serious
     - One extracted compression transient timed first (73 s on one thread);
       the supply spread comes from the sp bench's samples; only the binding crossing is sampled in CI,
       the cold corners by ``make mismatch-record``; faults aimed at the op-point termination bench and
       lvs.
     - CI time printed at the end of ``.ci/run``: 1623 s on 8 cores for run F, within the 30-minute
       aim; its simulations summed to 166.3 minutes over both configurations, printed by CI
       (``python -m towba.cost``), against 180 (run E: 1016 s and 105.0 minutes, before the low-gain
       enable rows, the longer EN rise and the follower; a clean clone of 1aa6ba6 with a 2.5 us EN rise
       and 0.2 ns enable steps took 1800 s and 179.5 minutes). Run B took 2788 s with 2,659 extracted devices, the
       steering device's 250 fingers of 2 um among them, and the EN transient alone 1,812 s. The cascode
       and steering device in 5 um fingers bring the core to 1,399 devices (1,458 with the follower); each EN edge runs on its own
       (the rise at ff_cold is the longest run), the enable beside the long transients, and the two
       configurations side by side. Earlier cuts (doc/design-notes.md): KLU and a 4 ps compression step,
       each GLO edge only as long as it settles, the model fit at 4 ps.
   * - M1
     - The enable-time budget left out the 1 nF input block: VB charges it through the gate terminations
       with its own 80 pF, so XRVB's 1.2 kohm gave a 1.3 us time constant; 4.0 us to the 1 dB point at tt
       on the schematic.
     - serious
     - XRVB of 104 ohm: the reference charges the 1.08 nF in about 1 us and the replica's diode stops it
       at its own level; the noise figure and S11 at 100 MHz barely move (6.19 dB and -13.80 dB at tt on
       the schematic).
     - Row enable_time at every corner (run F): 1.30 to 1.48 us, worst at ss_cold; row lg_enable_time,
       GLO at the supply before EN rises: 1.06 to 1.37 us.
   * - M3
     - Mode changes in a few ns kick the choke past the voltage budget with the drive on.
     - serious
     - The cells turn off at their gates: the inverted enable pulls the replica's gate down, VB follows
       through XRVB and VCAS through XRA behind it, so the cascodes hold MID while the current falls over
       about 0.5 us; on enabling, the reference charges VB from ground at about 1 V/us while VCAS leads.
       The steepest change is the reference's own 10 ns fall, 0.42 mA/ns at tt on the schematic (a 36 mA
       ramp over 90 ns). GLO's follower slews the steering gates' 14 pF at about 7 V/us, and the
       pull-down is 6 um long, so the drain-line current ramps over 90 ns or more both ways.
     - Row mode_change_peak at ff_cold (run F), one run an edge, 4 mV added for the step: 1.922 V as EN
       rises (the cascodes of cells 3 and 6 as the cells come on) and 1.920 V as it falls (the inverter's
       pfet). Rows glo_change_peak and glo_change_ramp at ff_cold (run F), one run an edge: 1.936 V as
       GLO falls (the gate-source of the pfets on HOLD) and 1.922 V as it rises, 4 mV added; the drain-line current's
       10-90 % ramp 117 ns falling and 96 ns rising.
   * - V1
     - At ff_cold and the specification's -3 dBm drive the common-gate device of cell 3 saw 2.02 V from
       drain to source (drain tap 2.79 V, MID 0.77 V), and 2.06 V at ss, -40 C, 1.89 V, over the 1.95 V
       top of the kit's range: the drain line sits at VDD while VCAS came from the reference alone.
     - serious
     - VCAS = 0.4 VB + 0.6 VDD from a 48 and 32 kohm divider between the reference pin and VDD, and the
       replica's cascode on the same VCAS, so MID rises with the supply; four attempts are recorded in
       doc/design-notes.md.
     - Row cascode_peak at every corner (run F): 1.530 to 1.827 V, worst at ff_cold; row
       cascode_peak_crossing at ss_cold on 1.89 V: 1.875 V; doc/crossings.md (``make crossings`` on run
       F's circuits): at most 1.809 V, at ss, -40 C, 1.89 V with typical passives.
   * - M4
     - The cascode-peak row held only the nominal sample: samples spread about +/-20 mV, so a nominal
       1.93 V would pass while one sample sat at 1.95 V; only cell 3's side was probed.
     - serious
     - The nominal peak aimed at 1.90 V or less (1.827 V at ff_cold); cells 3 and 6 both probed, cell 6's
       MID and the cascode gates of cells 3 and 6 labelled in the top cell.
     - Row cascode_peak_mismatch (run F): 20 samples at ff_cold, 1.807 to 1.859 V.
   * - M5
     - "Every terminal pair within 1.95 V" took in the common-gate device's drain-to-body junction, whose
       drain is the drain tap at VDD plus the swing (2.79 V at ff_cold), which no bias change moves.
     - minor
     - The budget is the kit's MOS range (drain-source, gate-source, gate-drain, body-source) for every
       device; the drain-to-body junctions and the resistor bodies are named outside it, with the reason.
     - doc/datasheet.md, "Device voltages at full drive": the table of run F's peaks per corner and the
       two stresses outside the range.
   * - M2
     - Steering by a harder-driven narrow device splits the DC current, not the signal, so the low-gain
       step would be about 3 dB and swing widely with the supply.
     - serious
     - Steering by width alone: beside each cascode the cascode's own low-vt 5 um finger at 2.5 times
       its width, drain on VDD, gate switched between VST (a follower of VCAS, within -6.9 to +0.7 mV of
       it on the schematic) and VSS,
       one current density. Not 3 times: with MID held low the cascode's output resistance loads the
       drain line, and 3 times read 12.3-13.9 dB on the schematic with 2 um fingers (doc/design-notes.md).
     - Row lg_gain_step at every corner (run F): 11.95 dB tt, 11.17 ss_hot, 11.63 ss_cold, 12.62 ff_cold,
       within 10-14 dB; the low-gain rows of the specification's kind (ripple, S11, S22, mu, antiphase,
       cell, compression, device peaks) all met. Planted fault: the steering device at the cascode's
       width in schematic and layout reads 7.12 to 8.39 dB and fails the row.
   * - N5
     - The noise-parameter fit is singular for natural source sets: five points on a ring of constant
       abs(Gamma_s), resistors alone, or 50 ohm with series reactances all lie on one circle or line of
       the admittance plane, and fixed L and C crowd the points together at the band edges.
     - serious
     - Gamma_s = 0 and five points off any one circle, each a series R with an L or C valued at its own
       frequency, at eight frequencies from 0.1 to 3 GHz; the fit prints its rank, condition number and
       residual, and refuses a rank under 4, a condition number over 1000 or a residual over 0.01 dB.
     - tests/test_noiseparams.py: a correlated two-port and the bench deck run on a pad, both of closed
       form, recovered within 1e-5 at the bench's own set; rings, a line of resistors and 50 ohm with
       reactances refused at rank 3. noise_params at tt on the extracted core (doc/datasheet.md, "Noise
       parameters"): rank 4, condition number 20.9, largest residual 1.6e-10 dB in both modes.
   * - E1
     - DC paths of the drawn core exceed the kit's current-density limits: at ff_cold the drain current
       crosses from met2 to met1 through one row of 4 vias, and the steering device's VDD path, the bias's
       IREF and X tracks, the drain and VDD columns, the D pin's via stack and the 0.45 um buses carry
       more than their limits.
     - serious
     - 3 um drain and VDD columns on a full via array where they step to met1 and full stacks up to their
       pins, one drain bus over both rows, buses 0.75 um over the diff with two vias a pad, the jumper
       under the column's gap with vias of its own, the bias's IREF and X spines 1.4 um wide; the drain
       and MID buses stay 3.5 um apart within a row (doc/design-notes.md).
     - Rows current_density, lg_current_density and current_density_mismatch (run F): least ratio 1.18 at
       ff_cold (cell 3's MID, met2 up the cascode half), 1.25 in low gain (MID across to the steering
       half) and 1.13 in 20 samples at ff_cold, against 0.175 before the repair; planted fault
       one_row_drain_via (the via row over 0.4 um) reads 0.39 to 0.43 and fails the row. Antiphase and
       cell rows met at every corner after it; the drain tap's wiring capacitance rose from 25.0 to
       31.2 fF.
   * - E2
     - Low gain draws more than high gain, at the edge of the power limit.
     - serious
     - VST from a five-device follower of VCAS whose tail returns to VSS, so no steering-gate current
       enters the IREF node; a steering device in the replica (70 low-vt fingers on VST beside the
       cascode's 28, the cells' own 2.5 to 1), so that X rises with the cells' MID in low gain
       (doc/design-notes.md).
     - Rows lg_power and lg_power_mismatch (run F): 65.76 mW at tt against 65.34 mW in high gain, at most
       68.65 mW in 20 samples; run E read 69.2 mW.
   * - E3
     - Enabling straight into low gain is slow.
     - serious
     - The same follower: VST follows VCAS as it settles through its divider and 22 pF, instead of
       running ahead of it through a divider of its own (doc/design-notes.md).
     - Row lg_enable_time at every corner, GLO at the supply before EN rises (run F): 1.06 us tt, 1.11
       ss_hot, 1.37 ss_cold, 1.26 ff_cold; 2.91 us at ss_cold on the schematic with the divider. Every
       bench drives GLO as a share of the supply, as EN is.
   * - H1
     - The bias's own drawing did not match its schematic: the divider node's MIM is drawn in the core.
     - minor
     - XCDV in towba_core's schematic; DIVIDER a port of towba_bias.
     - Check lvs of towba_core.toml, cell towba_bias: match (.ci/run, commit e188166).
   * - D1
     - The datasheet denied the bias's feedback loops, held every device within 1.95 V across EN, and
       left VDD's feed unstated.
     - serious
     - Statements corrected; the loops' stability and XGN1 after EN falls stay open.
     - doc/datasheet.md; signoff/pending rows follower_stability and nand_series_node_voltage.
   * - N1
     - A per-net count of cuts passes the 4-cut neck and fails sound finger pads.
     - serious
     - Cuts counted per crossing, the cuts that join one pair of shapes; metal as the least summed width
       across a bus, swept along it; each section against the current that crosses it.
     - tests/test_density.py on GDS cases drawn by the test: a one-row stack beside a full array on one
       net fails while a per-net count would pass it; a finger pad carrying one finger's current passes;
       a neck in a wide bus fails. Planted fault one_row_drain_via (run F): 0.39 at ff_cold.
   * - N2
     - The budget quoted limits as if they were currents, and took the quiescent current.
     - serious
     - Each section's limit against its current, the mean over the compression window at the
       specification's drive in both modes, printed by the compression bench (cell3_drain_ma,
       steering_sum_ma) and read by its post step.
     - Compression bench (run F) at ff_cold: 6.63 mA into cell 3's drain at full drive against 5.93 mA
       quiescent (cell bench), 5.32 mA into its steering device in low gain; doc/current-density.md
       (``make density-record``) lists every section's limit, current and ratio.
   * - N3
     - Peaks read at a 30 ps step can hide more than the GLO row's margin.
     - serious
     - Every peak of the GLO, EN and compression transients is the vertex of the parabola through the
       greatest sample and its two neighbours at their own time points; the GLO and EN rows add 4 mV for
       the 30 ps step's own error, which whole-edge runs at 15 and 7.5 ps bound at about 3.7 mV, above
       the 4 ps window check's 1.1 mV; the EN rise runs to 2.0 us, past its peak at 1.66 us
       (doc/peak-and-step-record.md).
     - tests/test_peaks.py runs the benches' own control lines on waveforms of known peak.
       doc/peak-and-step-record.md, on the drawing before the follower (commit 1850c71): 4 ps windows
       over each edge's worst 20 ns read at most 1.14 mV over the parabola. Rows glo_change_peak and
       mode_change_peak (run F), margin included: 1.936 and 1.922 V (GLO
       falling, rising), 1.922 and 1.920 V (EN rising, falling).
   * - N4
     - Wider cascode and steering fingers add gate resistance, which no model or extraction shows, to
       the damping.
     - serious
     - Both devices in 5 um fingers, one width for both, the CS device kept at 2 um; the gate poly and
       licons (5.3 ohm for the cascode, 2.1 ohm for the steering device) added to each damping
       resistor's r, 13.4 and 10.2 ohm in all.
     - Scratch runs at ff_cold on the netlist that ``signoff sim`` extracted from the drawing of run D,
       with that r added (doc/design-notes.md):
       antiphase 3.1e-10 and 6.7e-8 (low gain), cell conductance 0.232 and 2.18 mS, unchanged at 30 ohm;
       rows antiphase_ring and cell_stability (runs E and F, after the current-density repair) met at every
       corner in both modes. The gain step holds (11.46-12.39 dB).
