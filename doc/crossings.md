# Corner crossings

Each block's shortest bench was run once at every crossing of process, supply, temperature and
passives that the specification's ranges allow, outside CI, by `make crossings CROSSINGS_CONFIG=build/bias/final/crossings.toml`.
The figures come from the schematic; no extracted layout took part.
In the netlist column, schematic is the core's schematic and configured the spice/ subcircuits
that a bench includes itself. A figure marked missed lies outside the row's limit.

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
| S21, least from 0.1 to 3 GHz | at least 8 | dB | schematic | 12.65 | 12.69 | 12.26 | 14.22 | 11.32 | 13.07 |
| S11, greatest from 0.1 to 3 GHz | at most -8 | dB | schematic | -13.63 | -13.64 | -13.68 | -14.21 | -12.02 | -13.96 |
| S22, greatest from 0.1 to 3 GHz | at most -8 | dB | schematic | -15.91 | -15.9 | -15.89 | -15.63 | -15.29 | -15.11 |
| Rollett mu, least from 10 MHz to 20 GHz | at least 1 |  | schematic | 1.173 | 1.173 | 1.171 | 1.163 | 1.193 | 1.156 |
| Gain compression at 2 GHz, -3 dBm available from 50 ohm | at most 1 | dB | schematic | 0.6888 | 0.6657 | 0.7221 | 0.8565 | 0.6238 | 0.8088 |
| Antiphase kick, late over early amplitude | at most 0.01 |  | schematic | 4.529e-10 | 3.26e-10 | 4.218e-10 | 1.068e-09 | 1.32e-10 | 6.072e-10 |
| One cell's least output conductance, 100 MHz to 20 GHz | at least 0 | mS | configured | 0.1662 | 0.1631 | 0.2672 | 0.315 | 0.1769 | 0.2571 |
| Gate-line termination, DC resistance | no limit | ohm | schematic | 98.03 | 98.03 | 103.2 | 112.1 | 84.2 | 117.1 |

Every row holds at every crossing.
