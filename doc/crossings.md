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
| S21, least from 0.1 to 3 GHz | at least 8 | dB | configured | 12.33 | 12.49 | 11.91 | 13.86 | 11.46 | 12.61 |
| S11, greatest from 0.1 to 3 GHz | at most -8 | dB | configured | -14.04 | -14.04 | -14.04 | -14.44 | -12.61 | -14.15 |
| S22, greatest from 0.1 to 3 GHz | at most -8 | dB | configured | -16.04 | -16.03 | -15.98 | -15.6 | -15.44 | -15.06 |
| Rollett mu, least from 10 MHz to 20 GHz | at least 1 |  | configured | 1.172 | 1.172 | 1.168 | 1.159 | 1.191 | 1.153 |
| Gain compression at 2 GHz, -3 dBm available from 50 ohm | at most 1 | dB | configured | 0.6443 | 0.6109 | 0.7349 | 0.927 | 0.5492 | 0.8512 |
| Peak drain-source of the common-gate devices of cells 3 and 6 at 2 GHz, -3 dBm available | at most 1.95 | V | configured | 1.722 | 1.809 | 1.566 | 1.74 | 1.648 | 1.626 |
| Antiphase kick, late over early amplitude | at most 0.01 |  | configured | 1.583e-10 | 1.386e-10 | 2.369e-10 | 3.147e-10 | 7.984e-11 | 3.515e-10 |
| Cell 3 in the core, least output conductance at its drain tap, 100 MHz to 20 GHz | at least 0 | mS | configured | 0.1436 | 0.1361 | 0.2005 | 0.2397 | 0.1422 | 0.1998 |
| Gate-line termination, DC resistance | no limit | ohm | configured | 98.03 | 98.03 | 103.2 | 112.1 | 84.2 | 117.1 |
| High gain: peak drain-source or drain-gate of cell 3's steering device, off, at 2 GHz, -3 dBm available | at most 1.95 | V | configured | 1.718 | 1.899 | 1.721 | 1.722 | 1.718 | 1.721 |
| Least ratio of current-density limit to mean current at full drive over the DC paths of cell 3 and the bias | at least 1 |  | configured | 1.241 | 1.227 | 1.257 | 1.199 | 1.254 | 1.248 |
| Low gain: S21's greatest less its least, 0.1-3 GHz | at most 2 | dB | configured | 0.6649 | 0.6553 | 0.7089 | 0.6894 | 0.9445 | 0.7582 |
| Low gain: greatest S11, 0.1-3 GHz | at most -8 | dB | configured | -14.09 | -14.09 | -14.09 | -14.5 | -12.65 | -14.19 |
| Low gain: greatest S22, 0.1-3 GHz | at most -8 | dB | configured | -13.13 | -13.15 | -13.58 | -13.05 | -11.73 | -14.71 |
| Low gain: least Rollett mu, 10 MHz to 20 GHz | at least 1 |  | configured | 1.224 | 1.223 | 1.218 | 1.224 | 1.24 | 1.205 |
| Low gain: gain compression at 2 GHz, -3 dBm available | at most 1 | dB | configured | 0.546 | 0.558 | 0.6713 | 0.7849 | 0.4728 | 0.7437 |
| Low gain: peak drain-source of the common-gate devices of cells 3 and 6 | at most 1.95 | V | configured | 1.183 | 1.251 | 1.019 | 1.109 | 1.168 | 1.03 |
| Low gain: peak drain-source or drain-gate of cell 3's steering device | at most 1.95 | V | configured | 1.103 | 1.179 | 0.9884 | 1.037 | 1.101 | 0.9906 |
| Low gain: least ratio of current-density limit to mean current at full drive | at least 1 |  | configured | 1.393 | 1.359 | 1.353 | 1.273 | 1.422 | 1.332 |
| Low gain: antiphase kick, late over early amplitude | at most 0.01 |  | configured | 4.297e-08 | 4.244e-08 | 3.814e-08 | 6.27e-08 | 2.553e-08 | 4.867e-08 |
| Low gain: cell 3's least output conductance, 100 MHz to 20 GHz | at least 0 | mS | configured | 1.647 | 1.635 | 1.622 | 2.071 | 1.645 | 1.61 |

Every row holds at every crossing.
