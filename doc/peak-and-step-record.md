# Peaks between the samples, and the transients' steps

Every run below is on the extracted core (capacitance only, `parasitics = "c"`) of the drawing of commit
1850c71; none is a schematic run. Each is `signoff sim signoff/towba.toml BENCH --samples 0 -j 1` with one
edge a run (`--at rise=0` or `rise=1`), or a copy of such a run folder whose run.sp was changed as stated
and run by hand with signoff's .spiceinit (`ngspice -b run.sp`). Figures in V unless stated. "Raw" is the
greatest sample; "parabola" is the vertex of the parabola through the greatest sample and its two
neighbours at their own time points, as the benches now read every peak. The figures of the first two
tables are before the margin that the GLO and EN benches now add (last section but one).

## The GLO and EN transients' device peak at ff_cold: 4 ps over the worst 20 ns

The normal run steps 30 ps. The 4 ps run is a copy of it with a PWL source on a node of its own, one corner
every 4 ps over the 20 ns centred on the normal run's worst peak (ending at the run's end where the peak lies
within 10 ns of it); ngspice stops at each corner and cuts its next step to a tenth, so the window holds
about 22,100 time points, 0.9 ps apart on average and at most 2.1 ps. Outside the window the run is the
normal one. The 4 ps figure is the greatest sample inside the window; the vertex there agrees to 0.1 mV.

| edge | worst probe, time | window | raw 30 ps | parabola 30 ps | 4 ps | parabola - raw | 4 ps - parabola |
|---|---|---|---|---|---|---|---|
| GLO falling (rise=0) | switch_vgs, 20.72 ns | 10.72-30.72 ns | 1.932404 | 1.932473 | 1.932519 | +0.069 mV | +0.047 mV |
| GLO rising (rise=1) | pulldown_vgd, 20.59 ns | 10.59-30.59 ns | 1.926338 | 1.926390 | 1.926391 | +0.052 mV | +0.001 mV |
| EN falling (rise=0) | cut_vgs and inverter_high_vds, 150.73 ns | 140.73-160.73 ns | 1.915832 | 1.915841 | 1.915882 | +0.009 mV | +0.041 mV |
| EN rising (rise=1), 1.5 us run | cg3_vds, 1499.94 ns | 1480-1500 ns | 1.912059 | 1.912615 | 1.912769 | +0.556 mV | +0.154 mV |
| EN rising (rise=1), 2.5 us run | cg3_vds, 1662.94 ns | 1652.94-1672.94 ns | 1.916884 | 1.916913 | 1.918052 | +0.029 mV | +1.139 mV |

Three of the four edges' worst peaks are slow nodes at the edge itself (the steering switch's gate, its
pull-down, the divider's cut), where the samples lie within 0.07 mV of the top. EN rising has a 2 GHz swing
as its worst peak, the cascode's drain-source; in the 2.5 us run the 4 ps window finds it 9.5 ns earlier,
at 1653.45 ns. In every edge the 4 ps figure lies above the parabola, by at most 1.139 mV (EN rising).

## The whole edge at 15 ps and 7.5 ps

A run of the whole edge at a finer step moves the 2 GHz peaks by more than the 4 ps window shows, because
the 30 ps step's error before the window is carried into it. Worst probe of each edge, and the largest
move of any probe:

| edge | worst probe: 30 ps | 15 ps | 15 - 30 ps | largest move of any probe, 15 - 30 ps |
|---|---|---|---|---|
| GLO falling (rise=0) | 1.932473 | 1.932513 | +0.040 mV | st3_vgd +2.74 mV (1.1432), cs3_vds -3.40 mV, cg3_vds +2.13 mV |
| GLO rising (rise=1) | 1.926390 | 1.926442 | +0.052 mV | cs3_vgd +2.49 mV (0.6522), cg3_vds +0.94 mV |
| EN falling (rise=0) | 1.915841 | 1.915870 | +0.029 mV | cs3_vgd +2.49 mV (0.6522), cg3_vds +0.92 mV |
| EN rising (rise=1), 1.5 us run | 1.912615 | 1.913093 | +0.478 mV | cs3_vgd +1.64 mV (0.8125), cg3_vds +0.48 mV |

GLO falling once more at 7.5 ps: the worst probe 1.932539 (+0.066 mV on 30 ps). Each probe's move from 15
to 7.5 ps is a fifth to two fifths of its move from 30 to 15 ps (st3_vds +2.35 then +0.87 mV, cs3_vgd
+2.30 then +0.80 mV, cg3_vgd +2.21 then +0.49 mV; st3_vgd +2.74 then -1.11 mV), so the 30 ps figures lie
within about 4 mV of a zero step's: the greatest, taken as the sum of the moves shrinking in the same
ratio, is st3_vds's 3.7 mV.

## The margin on the rows' figure

The GLO and EN benches add 4 mV to device_peak_v after taking the greatest vertex, for the 30 ps step's
own error rather than the sampling's: it covers the 1.139 mV of the 4 ps windows and the whole-edge moves
of every probe. The compression bench steps 4 ps, where the same error is under 0.1 mV (the 30 ps moves
scaled by the step's square), and adds nothing.

With the margin the rows read, from the runs above: GLO falling 1.936473, GLO rising 1.930390, EN falling
1.919841, EN rising 1.920913 (the 2.5 us run), against 1.95. The committed benches, run again by `signoff
sim` (runs glo_r0_new and mode_r1_new of this record): glo_change_peak 1.936473 V at rise=0, mode_change_peak
1.920913 V at rise=1, with supply_on_ma 40.819 mA at the enable's end.

## The EN-rising run's length

At ff_cold the EN-rising run of 1.5 us ended before its stress had passed. Run to 3 us (a copy of the
1.5 us run with tstop 3 us), the greatest cascode drain-source over each 100 ns and the supply's mean:

| from | cg3_vds, greatest | supply, mean |
|---|---|---|
| 0.5 us | 1.709378 | 2.51 mA |
| 0.9 us | 1.780808 | 18.50 mA |
| 1.4 us | 1.912059 | 34.20 mA |
| 1.9 us | 1.910151 | 39.49 mA |
| 2.4 us | 1.879935 | 40.82 mA |
| 2.9 us | 1.854452 | 41.06 mA |

The edge's worst peak is 1.916913 (parabola; 1.916884 raw) at 1662.94 ns, 4.3 mV above the 1.5 us run's
1.912615. The EN bench's rise=1 edge now runs 2.5 us, and reads the on state's supply from 2.4 us.

## The compression bench's peaks

At tt (`signoff sim ... compression --corner tt`), the parabola against the greatest sample of the same
run, the bench's earlier `meas ... max` lines put back into a copy of the run folder: cg_vds_peak 1.674771
against 1.674762, st_peak_v 1.809335 against 1.809334, the other peaks within 0.01 mV.

## The other transients' steps

| bench, figure | corner, case | normal step | finer step | normal | finer | difference | row's margin |
|---|---|---|---|---|---|---|---|
| enable, enable_time_us | tt | 0.2 ns | 0.1 ns | 1.35 us | 1.35 us | 0 (read one 10 ns period at a time) | 0.65 us |
| enable, settled_gain_db | tt | 0.2 ns | 0.1 ns | 12.8395 dB | 12.8401 dB | +0.0006 dB | |
| function, gain_100mhz_db | tt | 5 ps | 2.5 ps | 12.8612 dB | 12.8612 dB | 0 | |
| function, gain_1000mhz_db | tt | 5 ps | 2.5 ps | 12.4231 dB | 12.4231 dB | 0 | |
| function, gain_db (3 GHz, the least) | tt | 5 ps | 2.5 ps | 11.8559 dB | 11.8565 dB | +0.0006 dB | 3.86 dB |
| function, power_mw | tt | 5 ps | 2.5 ps | 65.3370 mW | 65.3368 mW | -0.0002 mW | 4.66 mW |
| glo_change, line_ramp_ns | ff_cold, rise=0 | 30 ps | 15 ps | 113.56 ns | 112.58 ns | -0.98 ns | 63.6 ns |
| glo_change, line_ramp_ns | ff_cold, rise=0 | 30 ps | 7.5 ps | 113.56 ns | 113.07 ns | -0.49 ns | 63.6 ns |
| glo_change, line_ramp_ns | ff_cold, rise=1 | 30 ps | 15 ps | 287.97 ns | 286.98 ns | -0.99 ns | 238.0 ns |

Every difference is negligible against its row's margin.

## The enable and function transients' lengths

On the drawing of commit 20fcf15 (with the steering gate's follower), extracted, at tt: copies of the
enable and function runs of a `signoff run` of that tree, lengthened by hand and run with signoff's
.spiceinit.

| bench, figure | normal length | longer | normal | longer | difference |
|---|---|---|---|---|---|
| enable, enable_time_us | 3 us | 5 us | 1.35 us | 1.35 us | 0 |
| enable, gain over the last 10 ns period | 3 us | 5 us | 12.8393 dB | 12.8531 dB | +0.014 dB (on state 12.8572 dB) |
| function, gain_100mhz_db, last 10 ns | 40 ns | 60 ns | 12.8612 dB | 12.8607 dB | -0.0005 dB |
| function, gain_1000mhz_db | 40 ns | 60 ns | 12.4230 dB | 12.4229 dB | -0.0001 dB |
| function, gain_db (3 GHz, the least) | 40 ns | 60 ns | 11.8557 dB | 11.8556 dB | -0.0001 dB |
| function, power_mw | 40 ns | 60 ns | 65.337 mW | 65.328 mW | -0.009 mW |

The enable time does not move with the longer run, and the function bench's window after 30 ns of
pre-roll reads the same tones as one after 50 ns.

## Shorter enable and EN-rising runs, for CI's time

`.ci/run` on a clean clone of commit 1aa6ba6 took 1800 s and summed 179.5 minutes of simulation, at the
edge of both budgets; the EN rise at 2.5 us (1339 s) and the eight enable runs (25 minutes) were the
largest additions. Copies of that run's enable folders, run by hand at 0.4 ns steps for 2.5 us:

| case | 0.2 ns, 3 us | 0.4 ns, 2.5 us |
|---|---|---|
| tt, enable_time_us | 1.35 | 1.35 |
| ss_cold, GLO at the supply, enable_time_us | 1.37 | 1.37 |

The gain over the last period reads 12.800 and 2.569 dB against 12.839 and 2.593 dB, as the gain still
creeps towards its on state (12.857 dB at tt) after the row's 1 dB point; no row reads it. The enable
bench now steps 0.4 ns for 2.5 us. The EN rise now ends at 2.0 us: the 3 us run above shows its peak at
1.66 us and the greatest drain-source 7 mV under it and falling over 1.9-2.0 us.

## Not run

- The 4 ps window and the finer whole-edge runs at any corner but ff_cold, and in low gain for the EN edges
  (the mode_change row runs high gain alone).
- The EN-rising edge's whole run at 15 ps on the 2.5 us length; its 15 ps figure above is of the 1.5 us run.
- The enable and function benches at any corner but tt; their steps on the drawing with the follower.
- A schematic run of any of these.
