Design review
=============

The plan was reviewed before any circuit existed, by reading the specification, the plan and the locked
limits and by hand calculation. A second reading of the plan added case S1. Each case below held for the
plan; the fix is what the design now does, and the last column names the test or run that covers it.
Figures of those runs are in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and ff_cold the gain is highest, so at -3 dBm the drain swings about 1 V peak with
       second harmonic and DC drop on top, and the CS and CG devices run out of headroom; compression
       had been budgeted at the lowest-gain corner.
     - serious
     - Headroom budgeted at the high-gain corners; low-vt cascode 2.5 times the CS width; VCAS from its
       own branch with 0.25 V of compliance at 1.71 V; fixed reference chosen by simulation.
     - compression bench at every corner, with the least Vds margins printed; crossing runs (pending)
   * - R2
     - The S21 budget at ss_hot left out the low terminations on the gate line and the cascodes' drain
       loading, so 23 mS a cell gave about 8.4 dB, not 9.
     - serious
     - gm of 25 mS a cell at ss_hot, from a wider CS device at the same current.
     - sp bench at ss_hot
   * - R3
     - The choke and the DC block settle over 9 and 44 ns, and the drive's rectified current sags the
       drain line, so a 20 ns transient never reaches steady state.
     - serious
     - DFT over the last 16 whole cycles with the window's trend fitted out; drain drift printed; 30 ns
       of pre-roll in the function bench.
     - compression and function benches; DFT unit tests with a tone on a ramp
   * - R4
     - The res_high_po contact head makes a single 100-ohm strip too short, and the terminations span
       about 88 to 117 ohm over the corners.
     - serious
     - Four 400-ohm strips a termination (eight for 50 ohm); budgets use the corner values.
     - termination run at each corner; S11 and S22 at every corner
   * - R5
     - The plan's reason for TOWBA beating the conventional amplifier was wrong: with equal cells, tap
       capacitance and inductor Q both lose the same in their lines.
     - serious
     - Plan corrected; the stretch row is expected to print unmet; the reference is identical but for
       its lines and is compared as a schematic.
     - reference bench at tt
   * - R6
     - ngspice makes resistor noise at the circuit temperature, so the noise figure at the hot and cold
       corners is not referred to 290 K, and the load's noise adds to it; KLU refuses .noise.
     - serious
     - Noiseless source and load, 4 k T0 Rs added in the measurement, sparse solver.
     - unit test of a matched 6 dB pad at 85 C; noise bench
   * - R7
     - Capacitance-only extraction hides common ground resistance, which degenerates six cells at once.
     - serious
     - Common VSS of at most 0.05 ohm, the replica's source returned to the cells' ground, an estimated
       0.03 ohm in the schematic.
     - RC-extraction run of the drawn core (pending)
   * - R8
     - Port mu cannot see one middle cell oscillate above the lines' cut-off.
     - minor
     - Each cell's output conductance checked to 20 GHz.
     - cell bench at every corner
   * - R9
     - The power budget's arithmetic was wrong.
     - minor
     - Budget restated; power measured with the reference current included.
     - function bench at tt
   * - R10
     - A failed operating point falls back to a transient one without notice.
     - minor
     - Every bench prints its operating point, and its post step fails on the fallback.
     - every bench; unit test of the log check
   * - S1
     - Left and right halves oscillating in antiphase leave both ports still, so no S-parameter or
       port-driven transient sees them, and an oscillating amplifier could meet every row.
     - serious
     - Antiphase kick of every tap at every corner, with a row on the decay of its ringing; the cascode
       gate's damping resistor chosen so that the mode is damped.
     - antiphase bench at every corner
