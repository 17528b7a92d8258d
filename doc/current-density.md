# Current density at ff_cold

Written by make density-record: python -m towba.density on build/layout/towba_core.gds with the mean currents
of the compression bench at ff_cold, extracted core, at the specification's drive.

## High gain

average limits at 90 C from the technology LEF of the SkyWater sky130_fd_sc_hd standard cell library, nominal corner; li1 and licon have none there; its RMS limits (mA/um: met1 6.1, met2 6.1, met3 14.9, met4 14.9, met5 22.34) are stated, not held
cell 3 placed at (238.05, 54.6); currents (mA): drain 6.629, steering 0.001439, cell 6.63, finger 0.1658, iref 1.15
cell 3's drain current from build/records/density/spec/compression/ff_cold: the mean over the compression window
cell 3's steering current estimated as its drain current times the six steering devices' sum over the six drains
| section | layer | limit (mA) | current (mA) | ratio | as drawn |
|---|---|---|---|---|---|
| cell 3 drain: met4 pin D | met4 | 20.4 | 6.63 | 3.08 | 3.000 um at y = 96.70 |
| cell 3 drain: via3 under the pin | via3 | 10.1 | 6.63 | 1.52 | 21 cuts at (254.80, 96.70) |
| cell 3 drain: met3 under the pin | met3 | 20.4 | 6.63 | 3.08 | 3.000 um at y = 96.70 |
| cell 3 drain: via2 under the pin | via2 | 10.1 | 6.63 | 1.52 | 21 cuts at (254.80, 96.70) |
| cell 3 drain: met2 under the pin | met2 | 8.4 | 6.63 | 1.27 | 3.000 um at y = 96.70 |
| cell 3 drain: via under the pin | via | 10.4 | 6.63 | 1.57 | 36 cuts at (254.80, 96.70) |
| cell 3 drain: met1 from the via row to the pin | met1 | 8.4 | 6.63 | 1.27 | 3.000 um at y = 94.10 |
| cell 3 drain: via row under the VCAS and VST bands | via | 15.7 | 6.63 | 2.36 | 54 cuts at (254.80, 91.80) |
| cell 3 drain: met2 column | met2 | 8.4 | 6.63 | 1.27 | 3.000 um at y = 83.05 |
| cell 3 drain: met2 bus of row 1 | met2 | 2.14 | 1.66 | 1.29 | 0.765 um at x = 254.80 |
| cell 3 drain: met2 bus of row 2 | met2 | 2.14 | 0.994 | 2.15 | 0.765 um at x = 252.93 |
| cell 3 cascode drain pads: via | via | 0.58 | 0.331 | 1.75 | 20 crossings, least 2 cuts at (258.85, 71.48) |
| cell 3 cascode drain pads: mcon | mcon | 0.72 | 0.331 | 2.17 | 20 crossings, least 2 cuts at (258.85, 71.42) |
| cell 3 cascode drain pads: met1 | met1 | 0.84 | 0.331 | 2.53 | 20 shapes, least 0.300 um at y = 71.43 |
| cell 3 cascode drain strips: li | li | none | 0.331 | none | 20 strips, 10 licons each; no limit in the kit |
| cell 3 steering VDD: via2 under the pin | via2 | 10.1 | 0.00144 | 7e+03 | 21 cuts at (288.30, 96.70) |
| cell 3 steering VDD: met2 under the pin | met2 | 8.4 | 0.00144 | 5.84e+03 | 3.000 um at y = 96.70 |
| cell 3 steering VDD: via under the pin | via | 10.4 | 0.00144 | 7.25e+03 | 36 cuts at (288.30, 96.70) |
| cell 3 steering VDD: met1 from the via row to the pin | met1 | 8.4 | 0.00144 | 5.84e+03 | 3.000 um at y = 94.10 |
| cell 3 steering VDD: via row under the VCAS and VST bands | via | 15.7 | 0.00144 | 1.09e+04 | 54 cuts at (288.30, 91.80) |
| cell 3 steering VDD: met2 column | met2 | 8.4 | 0.00144 | 5.84e+03 | 3.000 um at y = 83.05 |
| cell 3 steering VDD: met2 bus of row 1 | met2 | 2.14 | 0.000345 | 6.2e+03 | 0.765 um at x = 287.85 |
| cell 3 steering VDD: met2 bus of row 2 | met2 | 2.14 | 0.000317 | 6.77e+03 | 0.765 um at x = 286.65 |
| cell 3 steering drain pads: via | via | 0.58 | 2.88e-05 | 2.01e+04 | 50 crossings, least 2 cuts at (293.70, 71.48) |
| cell 3 steering drain pads: mcon | mcon | 0.72 | 2.88e-05 | 2.5e+04 | 50 crossings, least 2 cuts at (299.10, 71.42) |
| cell 3 steering drain pads: met1 | met1 | 0.84 | 2.88e-05 | 2.92e+04 | 50 shapes, least 0.300 um at y = 71.43 |
| cell 3 steering drain strips: li | li | none | 2.88e-05 | none | 50 strips, 10 licons each; no limit in the kit |
| cell 3 steering VDD: met3 pin up to the strap | met3 | 20.4 | 0.00144 | 1.42e+04 | 3.000 um at y = 110.25 |
| cell 3 CS drain pads: via | via | 0.58 | 0.332 | 1.75 | 20 crossings, least 2 cuts at (256.15, 64.20) |
| cell 3 CS drain pads: mcon | mcon | 1.8 | 0.332 | 5.43 | 20 crossings, least 5 cuts at (257.05, 63.60) |
| cell 3 CS drain pads: met1 | met1 | 0.84 | 0.332 | 2.53 | 20 shapes, least 0.300 um at y = 63.60 |
| cell 3 CS drain strips: li | li | none | 0.332 | none | 20 strips, 6 licons each; no limit in the kit |
| cell 3 MID: met2 over the CS | met2 | 52.4 | 6.63 | 7.91 | 18.725 um at y = 66.45 |
| cell 3 MID: met2 up the cascode half | met2 | 3.92 | 3.31 | 1.18 | 1.400 um at y = 72.38 |
| cell 3 MID: met2 source bus of row 2, west | met2 | 2.1 | 1.66 | 1.27 | 0.750 um at x = 250.23 |
| cell 3 MID: met2 source bus of row 2, east | met2 | 2.1 | 1.66 | 1.27 | 0.750 um at x = 259.38 |
| cell 3 MID: met2 across to the steering half | met2 | 6.44 | 0.00144 | 4.47e+03 | 2.300 um at x = 270.30 |
| cell 3 MID: met2 up the steering half | met2 | 3.92 | 0.00072 | 5.45e+03 | 1.400 um at y = 72.38 |
| cell 3 cascode source pads: via | via | 0.58 | 0.331 | 1.75 | 12 crossings, least 2 cuts at (251.20, 67.31) |
| cell 3 cascode source pads: mcon | mcon | 0.72 | 0.331 | 2.17 | 22 crossings, least 2 cuts at (258.40, 67.38) |
| cell 3 cascode source pads: met1 | met1 | 0.84 | 0.331 | 2.53 | 12 shapes, least 0.300 um at y = 67.38 |
| cell 3 cascode source strips: li | li | none | 0.331 | none | 22 strips, 10 licons each; no limit in the kit |
| cell 3 steering source pads: via | via | 0.58 | 2.88e-05 | 2.01e+04 | 43 crossings, least 2 cuts at (278.85, 77.44) |
| cell 3 steering source pads: mcon | mcon | 0.72 | 2.88e-05 | 2.5e+04 | 52 crossings, least 2 cuts at (277.95, 77.38) |
| cell 3 steering source pads: met1 | met1 | 0.84 | 2.88e-05 | 2.92e+04 | 43 shapes, least 0.300 um at y = 67.38 |
| cell 3 steering source strips: li | li | none | 2.88e-05 | none | 52 strips, 10 licons each; no limit in the kit |
| cell 3 CS source pads: via | via | 0.58 | 0.332 | 1.75 | 23 crossings, least 2 cuts at (254.80, 63.00) |
| cell 3 CS source pads: mcon | mcon | 1.8 | 0.332 | 5.43 | 23 crossings, least 5 cuts at (251.20, 63.60) |
| cell 3 CS source pads: met1 | met1 | 0.84 | 0.332 | 2.53 | 23 shapes, least 0.300 um at y = 63.60 |
| cell 3 CS source strips: li | li | none | 0.332 | none | 23 strips, 6 licons each; no limit in the kit |
| cell 3 ground: met2 under the CS | met2 | 23.5 | 6.63 | 3.55 | 8.400 um at y = 60.23 |
| cell 3 ground: via2 up to met5 | via2 | 554 | 6.63 | 83.6 | 1155 cuts at (271.55, 57.65) |
| cell 3 ground: via3 up to met5 | via3 | 554 | 6.63 | 83.6 | 1155 cuts at (271.55, 57.65) |
| cell 3 ground: via4 up to met5 | via4 | 102 | 6.63 | 15.4 | 41 cuts at (271.55, 57.65) |
| VDD strap: met3 | met3 | 34 | 0.00432 | 7.87e+03 | 5.000 um at x = 489.89 |
| bias IREF: met4 from the pin | met4 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 16.86 |
| bias IREF: via3 to its spine | via3 | 7.2 | 1.15 | 6.26 | 15 cuts at (492.12, 32.71) |
| bias IREF: met3 spine | met3 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 69.44 |
| bias IREF: via2 from the spine to the replica cascode's track | via2 | 2.88 | 1.15 | 2.5 | 6 cuts at (492.12, 39.73) |
| bias IREF: met2 track to the replica cascode | met2 | 2.24 | 1.15 | 1.95 | 0.800 um at x = 479.28 |
| bias IREF: replica cascode drain pads: via | via | 0.58 | 0.0548 | 10.6 | 21 crossings, least 2 cuts at (457.62, 39.73) |
| bias IREF: replica cascode drain pads: mcon | mcon | 1.8 | 0.0548 | 32.9 | 21 crossings, least 5 cuts at (456.73, 39.23) |
| bias IREF: replica cascode drain pads: met1 | met1 | 0.812 | 0.0548 | 14.8 | 21 shapes, least 0.290 um at y = 39.24 |
| bias IREF: replica cascode drain strips: li | li | none | 0.0548 | none | 21 strips, 6 licons each; no limit in the kit |
| bias X: met3 spine | met3 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 40.84 |
| bias X: via2 between the spine and the tracks | via2 | 2.88 | 1.15 | 2.5 | 4 crossings, least 6 cuts at (480.53, 34.64) |
| bias X: met2 track to the replica | met2 | 2.8 | 1.15 | 2.43 | 1.000 um at x = 465.83 |
| bias X: met2 track to the replica cascode | met2 | 2.24 | 1.15 | 1.95 | 0.800 um at x = 466.40 |
| bias X: replica drain pads: via | via | 0.87 | 0.287 | 3.03 | 4 crossings, least 3 cuts at (447.73, 34.64) |
| bias X: replica drain pads: mcon | mcon | 1.8 | 0.287 | 6.26 | 4 crossings, least 5 cuts at (447.73, 35.04) |
| bias X: replica drain pads: met1 | met1 | 0.812 | 0.287 | 2.82 | 4 shapes, least 0.290 um at y = 35.04 |
| bias X: replica drain strips: li | li | none | 0.287 | none | 4 strips, 6 licons each; no limit in the kit |
| bias X: replica cascode source pads: via | via | 0.58 | 0.0548 | 10.6 | 24 crossings, least 2 cuts at (457.18, 38.73) |
| bias X: replica cascode source pads: mcon | mcon | 1.8 | 0.0548 | 32.9 | 24 crossings, least 5 cuts at (456.27, 39.23) |
| bias X: replica cascode source pads: met1 | met1 | 0.812 | 0.0548 | 14.8 | 24 shapes, least 0.290 um at y = 39.24 |
| bias X: replica cascode source strips: li | li | none | 0.0548 | none | 24 strips, 6 licons each; no limit in the kit |
| bias ground: replica source pads: mcon | mcon | 1.8 | 0.287 | 6.26 | 7 crossings, least 5 cuts at (448.18, 35.04) |
| bias ground: replica source pads: met1 | met1 | 0.812 | 0.287 | 2.82 | 7 shapes, least 0.290 um at y = 34.99 |
| bias ground: replica source strips: li | li | none | 0.287 | none | 7 strips, 6 licons each; no limit in the kit |
| bias ground: via from the ring to the VSS pin | via | 30.4 | 1.15 | 26.5 | 105 cuts at (462.10, 32.09) |
| bias ground: met2 VSS pin to its stack | met2 | 9.87 | 1.15 | 8.58 | 3.525 um at x = 448.93 |
| bias ground: via2 up to met5 | via2 | 23.5 | 1.15 | 20.5 | 49 cuts at (446.68, 29.21) |
| bias ground: via3 up to met5 | via3 | 23.5 | 1.15 | 20.5 | 49 cuts at (446.68, 29.21) |
| bias ground: via4 up to met5 | via4 | 2.49 | 1.15 | 2.17 | 1 cut at (446.68, 29.21) |
least ratio at: cell 3 MID: met2 up the cascode half
density_ratio_min = 1.18268

## Low gain

average limits at 90 C from the technology LEF of the SkyWater sky130_fd_sc_hd standard cell library, nominal corner; li1 and licon have none there; its RMS limits (mA/um: met1 6.1, met2 6.1, met3 14.9, met4 14.9, met5 22.34) are stated, not held
cell 3 placed at (238.05, 54.6); currents (mA): drain 1.716, steering 5.168, cell 6.884, finger 0.1721, iref 1.15
cell 3's drain current from build/records/density/spec/compression/ff_cold_glo_1: the mean over the compression window
cell 3's steering current estimated as its drain current times the six steering devices' sum over the six drains
| section | layer | limit (mA) | current (mA) | ratio | as drawn |
|---|---|---|---|---|---|
| cell 3 drain: met4 pin D | met4 | 20.4 | 1.72 | 11.9 | 3.000 um at y = 96.70 |
| cell 3 drain: via3 under the pin | via3 | 10.1 | 1.72 | 5.87 | 21 cuts at (254.80, 96.70) |
| cell 3 drain: met3 under the pin | met3 | 20.4 | 1.72 | 11.9 | 3.000 um at y = 96.70 |
| cell 3 drain: via2 under the pin | via2 | 10.1 | 1.72 | 5.87 | 21 cuts at (254.80, 96.70) |
| cell 3 drain: met2 under the pin | met2 | 8.4 | 1.72 | 4.89 | 3.000 um at y = 96.70 |
| cell 3 drain: via under the pin | via | 10.4 | 1.72 | 6.08 | 36 cuts at (254.80, 96.70) |
| cell 3 drain: met1 from the via row to the pin | met1 | 8.4 | 1.72 | 4.89 | 3.000 um at y = 94.10 |
| cell 3 drain: via row under the VCAS and VST bands | via | 15.7 | 1.72 | 9.12 | 54 cuts at (254.80, 91.80) |
| cell 3 drain: met2 column | met2 | 8.4 | 1.72 | 4.89 | 3.000 um at y = 83.05 |
| cell 3 drain: met2 bus of row 1 | met2 | 2.14 | 0.429 | 4.99 | 0.765 um at x = 254.80 |
| cell 3 drain: met2 bus of row 2 | met2 | 2.14 | 0.257 | 8.32 | 0.765 um at x = 252.93 |
| cell 3 cascode drain pads: via | via | 0.58 | 0.0858 | 6.76 | 20 crossings, least 2 cuts at (258.85, 71.48) |
| cell 3 cascode drain pads: mcon | mcon | 0.72 | 0.0858 | 8.39 | 20 crossings, least 2 cuts at (258.85, 71.42) |
| cell 3 cascode drain pads: met1 | met1 | 0.84 | 0.0858 | 9.79 | 20 shapes, least 0.300 um at y = 71.43 |
| cell 3 cascode drain strips: li | li | none | 0.0858 | none | 20 strips, 10 licons each; no limit in the kit |
| cell 3 steering VDD: via2 under the pin | via2 | 10.1 | 5.17 | 1.95 | 21 cuts at (288.30, 96.70) |
| cell 3 steering VDD: met2 under the pin | met2 | 8.4 | 5.17 | 1.63 | 3.000 um at y = 96.70 |
| cell 3 steering VDD: via under the pin | via | 10.4 | 5.17 | 2.02 | 36 cuts at (288.30, 96.70) |
| cell 3 steering VDD: met1 from the via row to the pin | met1 | 8.4 | 5.17 | 1.63 | 3.000 um at y = 94.10 |
| cell 3 steering VDD: via row under the VCAS and VST bands | via | 15.7 | 5.17 | 3.03 | 54 cuts at (288.30, 91.80) |
| cell 3 steering VDD: met2 column | met2 | 8.4 | 5.17 | 1.63 | 3.000 um at y = 83.05 |
| cell 3 steering VDD: met2 bus of row 1 | met2 | 2.14 | 1.24 | 1.73 | 0.765 um at x = 287.85 |
| cell 3 steering VDD: met2 bus of row 2 | met2 | 2.14 | 1.14 | 1.88 | 0.765 um at x = 286.65 |
| cell 3 steering drain pads: via | via | 0.58 | 0.103 | 5.61 | 50 crossings, least 2 cuts at (293.70, 71.48) |
| cell 3 steering drain pads: mcon | mcon | 0.72 | 0.103 | 6.97 | 50 crossings, least 2 cuts at (299.10, 71.42) |
| cell 3 steering drain pads: met1 | met1 | 0.84 | 0.103 | 8.13 | 50 shapes, least 0.300 um at y = 71.43 |
| cell 3 steering drain strips: li | li | none | 0.103 | none | 50 strips, 10 licons each; no limit in the kit |
| cell 3 steering VDD: met3 pin up to the strap | met3 | 20.4 | 5.17 | 3.95 | 3.000 um at y = 110.25 |
| cell 3 CS drain pads: via | via | 0.58 | 0.344 | 1.69 | 20 crossings, least 2 cuts at (256.15, 64.20) |
| cell 3 CS drain pads: mcon | mcon | 1.8 | 0.344 | 5.23 | 20 crossings, least 5 cuts at (257.05, 63.60) |
| cell 3 CS drain pads: met1 | met1 | 0.84 | 0.344 | 2.44 | 20 shapes, least 0.300 um at y = 63.60 |
| cell 3 CS drain strips: li | li | none | 0.344 | none | 20 strips, 6 licons each; no limit in the kit |
| cell 3 MID: met2 over the CS | met2 | 52.4 | 6.88 | 7.62 | 18.725 um at y = 66.45 |
| cell 3 MID: met2 up the cascode half | met2 | 3.92 | 0.858 | 4.57 | 1.400 um at y = 72.38 |
| cell 3 MID: met2 source bus of row 2, west | met2 | 2.1 | 0.429 | 4.89 | 0.750 um at x = 250.23 |
| cell 3 MID: met2 source bus of row 2, east | met2 | 2.1 | 0.429 | 4.89 | 0.750 um at x = 259.38 |
| cell 3 MID: met2 across to the steering half | met2 | 6.44 | 5.17 | 1.25 | 2.300 um at x = 270.30 |
| cell 3 MID: met2 up the steering half | met2 | 3.92 | 2.58 | 1.52 | 1.400 um at y = 72.38 |
| cell 3 cascode source pads: via | via | 0.58 | 0.0858 | 6.76 | 12 crossings, least 2 cuts at (251.20, 67.31) |
| cell 3 cascode source pads: mcon | mcon | 0.72 | 0.0858 | 8.39 | 22 crossings, least 2 cuts at (258.40, 67.38) |
| cell 3 cascode source pads: met1 | met1 | 0.84 | 0.0858 | 9.79 | 12 shapes, least 0.300 um at y = 67.38 |
| cell 3 cascode source strips: li | li | none | 0.0858 | none | 22 strips, 10 licons each; no limit in the kit |
| cell 3 steering source pads: via | via | 0.58 | 0.103 | 5.61 | 43 crossings, least 2 cuts at (278.85, 77.44) |
| cell 3 steering source pads: mcon | mcon | 0.72 | 0.103 | 6.97 | 52 crossings, least 2 cuts at (277.95, 77.38) |
| cell 3 steering source pads: met1 | met1 | 0.84 | 0.103 | 8.13 | 43 shapes, least 0.300 um at y = 67.38 |
| cell 3 steering source strips: li | li | none | 0.103 | none | 52 strips, 10 licons each; no limit in the kit |
| cell 3 CS source pads: via | via | 0.58 | 0.344 | 1.69 | 23 crossings, least 2 cuts at (254.80, 63.00) |
| cell 3 CS source pads: mcon | mcon | 1.8 | 0.344 | 5.23 | 23 crossings, least 5 cuts at (251.20, 63.60) |
| cell 3 CS source pads: met1 | met1 | 0.84 | 0.344 | 2.44 | 23 shapes, least 0.300 um at y = 63.60 |
| cell 3 CS source strips: li | li | none | 0.344 | none | 23 strips, 6 licons each; no limit in the kit |
| cell 3 ground: met2 under the CS | met2 | 23.5 | 6.88 | 3.42 | 8.400 um at y = 60.23 |
| cell 3 ground: via2 up to met5 | via2 | 554 | 6.88 | 80.5 | 1155 cuts at (271.55, 57.65) |
| cell 3 ground: via3 up to met5 | via3 | 554 | 6.88 | 80.5 | 1155 cuts at (271.55, 57.65) |
| cell 3 ground: via4 up to met5 | via4 | 102 | 6.88 | 14.8 | 41 cuts at (271.55, 57.65) |
| VDD strap: met3 | met3 | 34 | 15.5 | 2.19 | 5.000 um at x = 489.89 |
| bias IREF: met4 from the pin | met4 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 16.86 |
| bias IREF: via3 to its spine | via3 | 7.2 | 1.15 | 6.26 | 15 cuts at (492.12, 32.71) |
| bias IREF: met3 spine | met3 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 69.44 |
| bias IREF: via2 from the spine to the replica cascode's track | via2 | 2.88 | 1.15 | 2.5 | 6 cuts at (492.12, 39.73) |
| bias IREF: met2 track to the replica cascode | met2 | 2.24 | 1.15 | 1.95 | 0.800 um at x = 479.28 |
| bias IREF: replica cascode drain pads: via | via | 0.58 | 0.0548 | 10.6 | 21 crossings, least 2 cuts at (457.62, 39.73) |
| bias IREF: replica cascode drain pads: mcon | mcon | 1.8 | 0.0548 | 32.9 | 21 crossings, least 5 cuts at (456.73, 39.23) |
| bias IREF: replica cascode drain pads: met1 | met1 | 0.812 | 0.0548 | 14.8 | 21 shapes, least 0.290 um at y = 39.24 |
| bias IREF: replica cascode drain strips: li | li | none | 0.0548 | none | 21 strips, 6 licons each; no limit in the kit |
| bias X: met3 spine | met3 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 40.84 |
| bias X: via2 between the spine and the tracks | via2 | 2.88 | 1.15 | 2.5 | 4 crossings, least 6 cuts at (480.53, 34.64) |
| bias X: met2 track to the replica | met2 | 2.8 | 1.15 | 2.43 | 1.000 um at x = 465.83 |
| bias X: met2 track to the replica cascode | met2 | 2.24 | 1.15 | 1.95 | 0.800 um at x = 466.40 |
| bias X: replica drain pads: via | via | 0.87 | 0.287 | 3.03 | 4 crossings, least 3 cuts at (447.73, 34.64) |
| bias X: replica drain pads: mcon | mcon | 1.8 | 0.287 | 6.26 | 4 crossings, least 5 cuts at (447.73, 35.04) |
| bias X: replica drain pads: met1 | met1 | 0.812 | 0.287 | 2.82 | 4 shapes, least 0.290 um at y = 35.04 |
| bias X: replica drain strips: li | li | none | 0.287 | none | 4 strips, 6 licons each; no limit in the kit |
| bias X: replica cascode source pads: via | via | 0.58 | 0.0548 | 10.6 | 24 crossings, least 2 cuts at (457.18, 38.73) |
| bias X: replica cascode source pads: mcon | mcon | 1.8 | 0.0548 | 32.9 | 24 crossings, least 5 cuts at (456.27, 39.23) |
| bias X: replica cascode source pads: met1 | met1 | 0.812 | 0.0548 | 14.8 | 24 shapes, least 0.290 um at y = 39.24 |
| bias X: replica cascode source strips: li | li | none | 0.0548 | none | 24 strips, 6 licons each; no limit in the kit |
| bias ground: replica source pads: mcon | mcon | 1.8 | 0.287 | 6.26 | 7 crossings, least 5 cuts at (448.18, 35.04) |
| bias ground: replica source pads: met1 | met1 | 0.812 | 0.287 | 2.82 | 7 shapes, least 0.290 um at y = 34.99 |
| bias ground: replica source strips: li | li | none | 0.287 | none | 7 strips, 6 licons each; no limit in the kit |
| bias ground: via from the ring to the VSS pin | via | 30.4 | 1.15 | 26.5 | 105 cuts at (462.10, 32.09) |
| bias ground: met2 VSS pin to its stack | met2 | 9.87 | 1.15 | 8.58 | 3.525 um at x = 448.93 |
| bias ground: via2 up to met5 | via2 | 23.5 | 1.15 | 20.5 | 49 cuts at (446.68, 29.21) |
| bias ground: via3 up to met5 | via3 | 23.5 | 1.15 | 20.5 | 49 cuts at (446.68, 29.21) |
| bias ground: via4 up to met5 | via4 | 2.49 | 1.15 | 2.17 | 1 cut at (446.68, 29.21) |
least ratio at: cell 3 MID: met2 across to the steering half
density_ratio_min = 1.24623
