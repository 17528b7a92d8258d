# Corner crossings

Each block's shortest bench was run once at every crossing of process, supply, temperature and
passives that the specification's ranges allow, outside CI, by `make crossings`.
The figures come from the netlists that the netlist column names.
In the netlist column, schematic is the core's schematic and configured the netlists that the
configuration names, which for towba_core is its drawn layout, extracted with capacitance.
A figure marked missed lies outside the row's limit.

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_171 | ss | 1.71 | -40 | typical |
| ss_cold_189 | ss | 1.89 | -40 | typical |
| ff_hot_171 | ff | 1.71 | 85 | typical |
| ff_cold_171 | ff | 1.71 | -40 | high |
| ss_cold_low | ss | 1.71 | -40 | low |
| ff_hot_high | ff | 1.71 | 85 | high |

| row | limit | unit | netlist | ss_cold_171 | ss_cold_189 | ff_hot_171 | ff_cold_171 | ss_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|
| S21, least from 0.1 to 3 GHz | at least 8 | dB | configured | 12.58 | 12.74 | 12.24 | 14.09 | 11.49 | 12.95 |
| S11, greatest from 0.1 to 3 GHz | at most -8 | dB | configured | -13.96 | -13.96 | -14 | -14.49 | -12.36 | -14.22 |
| S22, greatest from 0.1 to 3 GHz | at most -8 | dB | configured | -15.95 | -15.93 | -15.93 | -15.65 | -15.37 | -15.11 |
| Rollett mu, least from 10 MHz to 20 GHz | at least 1 |  | configured | 1.172 | 1.172 | 1.169 | 1.162 | 1.191 | 1.155 |
| Gain compression at 2 GHz, -3 dBm available from 50 ohm | at most 1 | dB | configured | 0.6327 | 0.5963 | 0.6961 | 0.8833 | 0.5419 | 0.8174 |
| Peak drain-source of the common-gate devices of cells 3 and 6 at 2 GHz, -3 dBm available | at most 1.95 | V | configured | 1.75 | 1.839 | 1.547 | 1.732 | 1.676 | 1.606 |
| Antiphase kick, late over early amplitude | at most 0.01 |  | configured | 6.891e-10 | 8.968e-10 | 1.112e-09 | 1.977e-09 | 3.212e-10 | 1.534e-09 |
| Cell 3 in the core, least output conductance at its drain tap, 100 MHz to 20 GHz | at least 0 | mS | configured | 0.1423 | 0.1337 | 0.2356 | 0.2897 | 0.1413 | 0.2346 |
| Gate-line termination, DC resistance | no limit | ohm | configured | 98.03 | 98.03 | 103.2 | 112.1 | 84.2 | 117.1 |

Every row holds at every crossing.
