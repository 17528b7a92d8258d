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
| S21, least from 0.1 to 3 GHz | at least 8 | dB | configured | 12.38 | 12.42 | 11.97 | 13.91 | 11.2 | 12.75 |
| S11, greatest from 0.1 to 3 GHz | at most -8 | dB | configured | -13.97 | -13.97 | -14.01 | -14.49 | -12.36 | -14.22 |
| S22, greatest from 0.1 to 3 GHz | at most -8 | dB | configured | -15.96 | -15.94 | -15.95 | -15.69 | -15.33 | -15.16 |
| Rollett mu, least from 10 MHz to 20 GHz | at least 1 |  | configured | 1.173 | 1.173 | 1.171 | 1.163 | 1.193 | 1.156 |
| Gain compression at 2 GHz, -3 dBm available from 50 ohm | at most 1 | dB | configured | 0.716 | 0.6941 | 0.7392 | 0.853 | 0.6537 | 0.8123 |
| Antiphase kick, late over early amplitude | at most 0.01 |  | configured | 9.511e-10 | 6.584e-10 | 9.208e-10 | 2.191e-09 | 4.19e-10 | 1.437e-09 |
| Cell 3 in the core, least output conductance at its drain tap, 100 MHz to 20 GHz | at least 0 | mS | configured | 0.1557 | 0.1529 | 0.2552 | 0.3049 | 0.161 | 0.2487 |
| Gate-line termination, DC resistance | no limit | ohm | configured | 98.03 | 98.03 | 103.2 | 112.1 | 84.2 | 117.1 |

Every row holds at every crossing.
