# Review findings and the runs that show them mended

Each finding of the design review (see `doc/design_review.rst`) is listed with the test or run that
shows it mended and that run's figure. Run A is `signoff run signoff/towba.toml` of 2026-12-21 on the
schematic, the run behind the README's results table. Unit tests are those of `tests/`, run by
`make test`.

| finding | shown by | figure | state |
|---|---|---|---|
| R1 compression at the high-gain corners | compression bench at every corner (run A), which prints the least Vds margin of the CS and CG devices of cell 3 over the window beside comp_db | comp_db 0.51-0.81 dB, worst at ff_cold; least CS margin 0.07 V (ss_hot), least CG margin 0.14 V (ff_cold and ss_cold), drain minimum 0.64 V (ss_cold) | mended on the schematic; the crossing runs at the cold corners are still pending |
| R2 S21 budget at ss_hot | sp bench at ss_hot (run A), with the low terminations (88 ohm, termination run) and the cells' drain loading included | 9.60 dB, 1.60 dB over the limit; gm 25.4 mS a cell at ss_hot | mended |
| R3 the compression transient's settling | compression bench: DFT over the last 16 whole cycles of a 22 ns run at 2 ps steps, drain drift printed beside comp_db; function bench with 30 ns of pre-roll; unit tests of the DFT (`tests/test_tones.py`), including a tone on a slow ramp and uneven steps | drain drift across the window 0.4 mV (ss_hot) to 5.5 mV (ff_cold), within the 15-45 mV the plan budgets (run A) | mended |
| R4 termination head resistance and corners | four 400-ohm res_high_po strips a termination; termination bench (a recorded stretch row) printing the gate termination at each corner; sp bench S11 and S22 at every corner | 100.4 ohm tt, 88.0 ss_hot, 111.2 ss_cold, 112.1 ff_cold; S11 at most -12.3 dB, S22 at most -15.3 dB | mended |
| R5 TOWBA against the conventional amplifier | reference bench at tt: towba_amp and conv_amp as schematics with the same cells, bias, decoupling, wire loads and inductor Q | +0.002 dB at 3 GHz against the +0.5 dB stretch row | printed unmet, as the corrected plan expects |
| R6 noise figure referred to 290 K | noise bench: noiseless 50-ohm source and load, 4 k T0 Rs added in `towba/noise.py`, sparse solver; unit test running a matched 6 dB pad at 85 C through the same code and deck form (`tests/test_noise.py`) | pad reads 6.726 dB against 10 log(1 + 3 x 358.15/290); amplifier 4.76 dB tt, 6.00 dB ss_hot | mended |
| R7 shared resistance hidden by C-only extraction | estimated 0.03 ohm common VSS in the schematic, with the replica's source returned to the cells' own ground; the recorded RC-extraction run needs the layout | none yet | pending (`rc_extraction`, `layout`) |
| R8 a middle cell unstable above the lines' cut-off | cell bench at every corner: one cell, gate at 50 ohm, least real output conductance from 100 MHz to 20 GHz (row cell_stability); antiphase bench | 0.16 mS least, at ss_cold; 0.30 mS at ff_cold; mu at least 1.158 | mended |
| R9 power budget | function bench at tt, average supply power over the window, reference current included | 66.49 mW | mended |
| R10 an unnoticed failed operating point | every bench prints the operating point it starts from; every post step runs `towba oplog` on the run log, which fails on ngspice's transient fallback (`tests/test_oplog.py`) | no bench of run A fell back | mended |
| S1 an antiphase oscillation unseen by the port benches | antiphase bench at every corner: the left and right taps kicked in antiphase, the late ringing compared with the early (row antiphase_ring) | at most 1e-9 (ss_cold); a looser cascode gate (30 ohm) read 0.33 at ff_cold | mended |
