# Current density at ff_cold

Written by make density-record: python -m towba.density on build/layout/towba_core.gds with the mean currents
of the compression bench at ff_cold, extracted core, at the specification's drive.

## High gain

average limits at 90 C from the technology LEF of the SkyWater sky130_fd_sc_hd standard cell library, nominal corner; li1 and licon have none there; its RMS limits (mA/um: met1 6.1, met2 6.1, met3 14.9, met4 14.9, met5 22.34) are stated, not held
cell 3 placed at (238.05, 54.6); currents (mA): drain 6.629, steering 0.001439, cell 6.631, finger 0.1658, iref 1.15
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
| cell 3 steering drain pads: via | via | 0.58 | 2.88e-05 | 2.02e+04 | 50 crossings, least 2 cuts at (279.30, 73.27) |
| cell 3 steering drain pads: mcon | mcon | 0.72 | 2.88e-05 | 2.5e+04 | 50 crossings, least 2 cuts at (279.30, 73.33) |
| cell 3 steering drain pads: met1 | met1 | 0.84 | 2.88e-05 | 2.92e+04 | 50 shapes, least 0.300 um at y = 71.43 |
| cell 3 steering drain strips: li | li | none | 2.88e-05 | none | 50 strips, 10 licons each; no limit in the kit |
| cell 3 steering VDD: met3 pin up to the strap | met3 | 20.4 | 0.00144 | 1.42e+04 | 3.000 um at y = 112.95 |
| cell 3 CS drain pads: via | via | 0.58 | 0.332 | 1.75 | 20 crossings, least 2 cuts at (256.15, 64.20) |
| cell 3 CS drain pads: mcon | mcon | 1.8 | 0.332 | 5.43 | 20 crossings, least 5 cuts at (257.05, 63.60) |
| cell 3 CS drain pads: met1 | met1 | 0.84 | 0.332 | 2.53 | 20 shapes, least 0.300 um at y = 63.60 |
| cell 3 CS drain strips: li | li | none | 0.332 | none | 20 strips, 6 licons each; no limit in the kit |
| cell 3 MID: met2 over the CS | met2 | 52.4 | 6.63 | 7.91 | 18.725 um at y = 66.45 |
| cell 3 MID: met2 up the cascode half | met2 | 3.92 | 3.31 | 1.18 | 1.400 um at y = 72.38 |
| cell 3 MID: met2 source bus of row 2, west | met2 | 2.1 | 1.66 | 1.27 | 0.750 um at x = 250.23 |
| cell 3 MID: met2 source bus of row 2, east | met2 | 2.1 | 1.66 | 1.27 | 0.750 um at x = 259.38 |
| cell 3 MID: met2 across to the steering half | met2 | 6.44 | 0.00144 | 4.48e+03 | 2.300 um at x = 270.30 |
| cell 3 MID: met2 up the steering half | met2 | 3.92 | 0.00072 | 5.45e+03 | 1.400 um at y = 72.38 |
| cell 3 cascode source pads: via | via | 0.58 | 0.331 | 1.75 | 12 crossings, least 2 cuts at (251.20, 67.31) |
| cell 3 cascode source pads: mcon | mcon | 0.72 | 0.331 | 2.17 | 22 crossings, least 2 cuts at (258.40, 67.38) |
| cell 3 cascode source pads: met1 | met1 | 0.84 | 0.331 | 2.53 | 12 shapes, least 0.300 um at y = 67.38 |
| cell 3 cascode source strips: li | li | none | 0.331 | none | 22 strips, 10 licons each; no limit in the kit |
| cell 3 steering source pads: via | via | 0.58 | 2.88e-05 | 2.02e+04 | 43 crossings, least 2 cuts at (278.85, 77.44) |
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
| VDD strap: met3 | met3 | 34 | 0.00432 | 7.88e+03 | 5.000 um at x = 488.69 |
| bias IREF: met4 from the pin | met4 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 14.16 |
| bias IREF: via3 to its spine | via3 | 7.2 | 1.15 | 6.26 | 15 cuts at (489.73, 27.31) |
| bias IREF: met3 spine | met3 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 51.44 |
| bias IREF: via2 from the spine to the replica cascode's track | via2 | 1.44 | 1.15 | 1.25 | 3 cuts at (489.73, 33.84) |
| bias IREF: met2 track to the replica cascode | met2 | 1.32 | 1.15 | 1.14 | 0.470 um at x = 474.93 |
| bias IREF: replica cascode drain pads: via | via | 0.29 | 0.0821 | 3.53 | 14 crossings, least 1 cut at (458.52, 33.84) |
| bias IREF: replica cascode drain pads: mcon | mcon | 1.8 | 0.0821 | 21.9 | 14 crossings, least 5 cuts at (458.52, 33.84) |
| bias IREF: replica cascode drain pads: met1 | met1 | 0.812 | 0.0821 | 9.89 | 14 shapes, least 0.290 um at y = 33.84 |
| bias IREF: replica cascode drain strips: li | li | none | 0.0821 | none | 14 strips, 6 licons each; no limit in the kit |
| bias X: met3 spine | met3 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 31.07 |
| bias X: via2 between the spine and the tracks | via2 | 1.44 | 1.15 | 1.25 | 2 crossings, least 3 cuts at (480.53, 33.17) |
| bias X: met2 track to the replica | met2 | 2.8 | 1.15 | 2.43 | 1.000 um at x = 465.83 |
| bias X: met2 track to the replica cascode | met2 | 1.3 | 1.15 | 1.13 | 0.465 um at x = 460.10 |
| bias X: replica drain pads: via | via | 0.87 | 0.287 | 3.03 | 4 crossings, least 3 cuts at (447.73, 29.23) |
| bias X: replica drain pads: mcon | mcon | 1.8 | 0.287 | 6.26 | 4 crossings, least 5 cuts at (448.62, 29.64) |
| bias X: replica drain pads: met1 | met1 | 0.812 | 0.287 | 2.82 | 4 shapes, least 0.290 um at y = 29.64 |
| bias X: replica drain strips: li | li | none | 0.287 | none | 4 strips, 6 licons each; no limit in the kit |
| bias X: replica cascode source pads: via | via | 0.29 | 0.0821 | 3.53 | 17 crossings, least 1 cut at (456.27, 33.17) |
| bias X: replica cascode source pads: mcon | mcon | 1.8 | 0.0821 | 21.9 | 17 crossings, least 5 cuts at (456.27, 33.84) |
| bias X: replica cascode source pads: met1 | met1 | 0.812 | 0.0821 | 9.89 | 17 shapes, least 0.290 um at y = 33.84 |
| bias X: replica cascode source strips: li | li | none | 0.0821 | none | 17 strips, 6 licons each; no limit in the kit |
| bias ground: replica source pads: mcon | mcon | 1.8 | 0.287 | 6.26 | 7 crossings, least 5 cuts at (449.98, 29.64) |
| bias ground: replica source pads: met1 | met1 | 0.812 | 0.287 | 2.82 | 7 shapes, least 0.290 um at y = 29.59 |
| bias ground: replica source strips: li | li | none | 0.287 | none | 7 strips, 6 licons each; no limit in the kit |
| bias ground: via from the ring to the VSS pin | via | 30.4 | 1.15 | 26.5 | 105 cuts at (462.10, 26.69) |
| bias ground: met2 VSS pin to its stack | met2 | 9.87 | 1.15 | 8.58 | 3.525 um at x = 448.93 |
| bias ground: via2 up to met5 | via2 | 23.5 | 1.15 | 20.5 | 49 cuts at (446.68, 23.81) |
| bias ground: via3 up to met5 | via3 | 23.5 | 1.15 | 20.5 | 49 cuts at (446.68, 23.81) |
| bias ground: via4 up to met5 | via4 | 2.49 | 1.15 | 2.17 | 1 cut at (446.68, 23.81) |
least ratio at: bias X: met2 track to the replica cascode
density_ratio_min = 1.13217

## Low gain

average limits at 90 C from the technology LEF of the SkyWater sky130_fd_sc_hd standard cell library, nominal corner; li1 and licon have none there; its RMS limits (mA/um: met1 6.1, met2 6.1, met3 14.9, met4 14.9, met5 22.34) are stated, not held
cell 3 placed at (238.05, 54.6); currents (mA): drain 1.837, steering 5.322, cell 7.159, finger 0.179, iref 1.15
cell 3's drain current from build/records/density/spec/compression/ff_cold_glo_1.8: the mean over the compression window
cell 3's steering current estimated as its drain current times the six steering devices' sum over the six drains
| section | layer | limit (mA) | current (mA) | ratio | as drawn |
|---|---|---|---|---|---|
| cell 3 drain: met4 pin D | met4 | 20.4 | 1.84 | 11.1 | 3.000 um at y = 96.70 |
| cell 3 drain: via3 under the pin | via3 | 10.1 | 1.84 | 5.49 | 21 cuts at (254.80, 96.70) |
| cell 3 drain: met3 under the pin | met3 | 20.4 | 1.84 | 11.1 | 3.000 um at y = 96.70 |
| cell 3 drain: via2 under the pin | via2 | 10.1 | 1.84 | 5.49 | 21 cuts at (254.80, 96.70) |
| cell 3 drain: met2 under the pin | met2 | 8.4 | 1.84 | 4.57 | 3.000 um at y = 96.70 |
| cell 3 drain: via under the pin | via | 10.4 | 1.84 | 5.68 | 36 cuts at (254.80, 96.70) |
| cell 3 drain: met1 from the via row to the pin | met1 | 8.4 | 1.84 | 4.57 | 3.000 um at y = 94.10 |
| cell 3 drain: via row under the VCAS and VST bands | via | 15.7 | 1.84 | 8.52 | 54 cuts at (254.80, 91.80) |
| cell 3 drain: met2 column | met2 | 8.4 | 1.84 | 4.57 | 3.000 um at y = 83.05 |
| cell 3 drain: met2 bus of row 1 | met2 | 2.14 | 0.459 | 4.66 | 0.765 um at x = 254.80 |
| cell 3 drain: met2 bus of row 2 | met2 | 2.14 | 0.276 | 7.77 | 0.765 um at x = 252.93 |
| cell 3 cascode drain pads: via | via | 0.58 | 0.0919 | 6.31 | 20 crossings, least 2 cuts at (258.85, 71.48) |
| cell 3 cascode drain pads: mcon | mcon | 0.72 | 0.0919 | 7.84 | 20 crossings, least 2 cuts at (258.85, 71.42) |
| cell 3 cascode drain pads: met1 | met1 | 0.84 | 0.0919 | 9.14 | 20 shapes, least 0.300 um at y = 71.43 |
| cell 3 cascode drain strips: li | li | none | 0.0919 | none | 20 strips, 10 licons each; no limit in the kit |
| cell 3 steering VDD: via2 under the pin | via2 | 10.1 | 5.32 | 1.89 | 21 cuts at (288.30, 96.70) |
| cell 3 steering VDD: met2 under the pin | met2 | 8.4 | 5.32 | 1.58 | 3.000 um at y = 96.70 |
| cell 3 steering VDD: via under the pin | via | 10.4 | 5.32 | 1.96 | 36 cuts at (288.30, 96.70) |
| cell 3 steering VDD: met1 from the via row to the pin | met1 | 8.4 | 5.32 | 1.58 | 3.000 um at y = 94.10 |
| cell 3 steering VDD: via row under the VCAS and VST bands | via | 15.7 | 5.32 | 2.94 | 54 cuts at (288.30, 91.80) |
| cell 3 steering VDD: met2 column | met2 | 8.4 | 5.32 | 1.58 | 3.000 um at y = 83.05 |
| cell 3 steering VDD: met2 bus of row 1 | met2 | 2.14 | 1.28 | 1.68 | 0.765 um at x = 287.85 |
| cell 3 steering VDD: met2 bus of row 2 | met2 | 2.14 | 1.17 | 1.83 | 0.765 um at x = 286.65 |
| cell 3 steering drain pads: via | via | 0.58 | 0.106 | 5.45 | 50 crossings, least 2 cuts at (279.30, 73.27) |
| cell 3 steering drain pads: mcon | mcon | 0.72 | 0.106 | 6.76 | 50 crossings, least 2 cuts at (279.30, 73.33) |
| cell 3 steering drain pads: met1 | met1 | 0.84 | 0.106 | 7.89 | 50 shapes, least 0.300 um at y = 71.43 |
| cell 3 steering drain strips: li | li | none | 0.106 | none | 50 strips, 10 licons each; no limit in the kit |
| cell 3 steering VDD: met3 pin up to the strap | met3 | 20.4 | 5.32 | 3.83 | 3.000 um at y = 112.95 |
| cell 3 CS drain pads: via | via | 0.58 | 0.358 | 1.62 | 20 crossings, least 2 cuts at (256.15, 64.20) |
| cell 3 CS drain pads: mcon | mcon | 1.8 | 0.358 | 5.03 | 20 crossings, least 5 cuts at (257.05, 63.60) |
| cell 3 CS drain pads: met1 | met1 | 0.84 | 0.358 | 2.35 | 20 shapes, least 0.300 um at y = 63.60 |
| cell 3 CS drain strips: li | li | none | 0.358 | none | 20 strips, 6 licons each; no limit in the kit |
| cell 3 MID: met2 over the CS | met2 | 52.4 | 7.16 | 7.32 | 18.725 um at y = 66.45 |
| cell 3 MID: met2 up the cascode half | met2 | 3.92 | 0.919 | 4.27 | 1.400 um at y = 72.38 |
| cell 3 MID: met2 source bus of row 2, west | met2 | 2.1 | 0.459 | 4.57 | 0.750 um at x = 250.23 |
| cell 3 MID: met2 source bus of row 2, east | met2 | 2.1 | 0.459 | 4.57 | 0.750 um at x = 259.38 |
| cell 3 MID: met2 across to the steering half | met2 | 6.44 | 5.32 | 1.21 | 2.300 um at x = 270.30 |
| cell 3 MID: met2 up the steering half | met2 | 3.92 | 2.66 | 1.47 | 1.400 um at y = 72.38 |
| cell 3 cascode source pads: via | via | 0.58 | 0.0919 | 6.31 | 12 crossings, least 2 cuts at (251.20, 67.31) |
| cell 3 cascode source pads: mcon | mcon | 0.72 | 0.0919 | 7.84 | 22 crossings, least 2 cuts at (258.40, 67.38) |
| cell 3 cascode source pads: met1 | met1 | 0.84 | 0.0919 | 9.14 | 12 shapes, least 0.300 um at y = 67.38 |
| cell 3 cascode source strips: li | li | none | 0.0919 | none | 22 strips, 10 licons each; no limit in the kit |
| cell 3 steering source pads: via | via | 0.58 | 0.106 | 5.45 | 43 crossings, least 2 cuts at (278.85, 77.44) |
| cell 3 steering source pads: mcon | mcon | 0.72 | 0.106 | 6.76 | 52 crossings, least 2 cuts at (277.95, 77.38) |
| cell 3 steering source pads: met1 | met1 | 0.84 | 0.106 | 7.89 | 43 shapes, least 0.300 um at y = 67.38 |
| cell 3 steering source strips: li | li | none | 0.106 | none | 52 strips, 10 licons each; no limit in the kit |
| cell 3 CS source pads: via | via | 0.58 | 0.358 | 1.62 | 23 crossings, least 2 cuts at (254.80, 63.00) |
| cell 3 CS source pads: mcon | mcon | 1.8 | 0.358 | 5.03 | 23 crossings, least 5 cuts at (251.20, 63.60) |
| cell 3 CS source pads: met1 | met1 | 0.84 | 0.358 | 2.35 | 23 shapes, least 0.300 um at y = 63.60 |
| cell 3 CS source strips: li | li | none | 0.358 | none | 23 strips, 6 licons each; no limit in the kit |
| cell 3 ground: met2 under the CS | met2 | 23.5 | 7.16 | 3.29 | 8.400 um at y = 60.23 |
| cell 3 ground: via2 up to met5 | via2 | 554 | 7.16 | 77.4 | 1155 cuts at (271.55, 57.65) |
| cell 3 ground: via3 up to met5 | via3 | 554 | 7.16 | 77.4 | 1155 cuts at (271.55, 57.65) |
| cell 3 ground: via4 up to met5 | via4 | 102 | 7.16 | 14.3 | 41 cuts at (271.55, 57.65) |
| VDD strap: met3 | met3 | 34 | 16 | 2.13 | 5.000 um at x = 488.69 |
| bias IREF: met4 from the pin | met4 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 14.16 |
| bias IREF: via3 to its spine | via3 | 7.2 | 1.15 | 6.26 | 15 cuts at (489.73, 27.31) |
| bias IREF: met3 spine | met3 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 51.44 |
| bias IREF: via2 from the spine to the replica cascode's track | via2 | 1.44 | 1.15 | 1.25 | 3 cuts at (489.73, 33.84) |
| bias IREF: met2 track to the replica cascode | met2 | 1.32 | 1.15 | 1.14 | 0.470 um at x = 474.93 |
| bias IREF: replica cascode drain pads: via | via | 0.29 | 0.0821 | 3.53 | 14 crossings, least 1 cut at (458.52, 33.84) |
| bias IREF: replica cascode drain pads: mcon | mcon | 1.8 | 0.0821 | 21.9 | 14 crossings, least 5 cuts at (458.52, 33.84) |
| bias IREF: replica cascode drain pads: met1 | met1 | 0.812 | 0.0821 | 9.89 | 14 shapes, least 0.290 um at y = 33.84 |
| bias IREF: replica cascode drain strips: li | li | none | 0.0821 | none | 14 strips, 6 licons each; no limit in the kit |
| bias X: met3 spine | met3 | 9.52 | 1.15 | 8.28 | 1.400 um at y = 31.07 |
| bias X: via2 between the spine and the tracks | via2 | 1.44 | 1.15 | 1.25 | 2 crossings, least 3 cuts at (480.53, 33.17) |
| bias X: met2 track to the replica | met2 | 2.8 | 1.15 | 2.43 | 1.000 um at x = 465.83 |
| bias X: met2 track to the replica cascode | met2 | 1.3 | 1.15 | 1.13 | 0.465 um at x = 460.10 |
| bias X: replica drain pads: via | via | 0.87 | 0.287 | 3.03 | 4 crossings, least 3 cuts at (447.73, 29.23) |
| bias X: replica drain pads: mcon | mcon | 1.8 | 0.287 | 6.26 | 4 crossings, least 5 cuts at (448.62, 29.64) |
| bias X: replica drain pads: met1 | met1 | 0.812 | 0.287 | 2.82 | 4 shapes, least 0.290 um at y = 29.64 |
| bias X: replica drain strips: li | li | none | 0.287 | none | 4 strips, 6 licons each; no limit in the kit |
| bias X: replica cascode source pads: via | via | 0.29 | 0.0821 | 3.53 | 17 crossings, least 1 cut at (456.27, 33.17) |
| bias X: replica cascode source pads: mcon | mcon | 1.8 | 0.0821 | 21.9 | 17 crossings, least 5 cuts at (456.27, 33.84) |
| bias X: replica cascode source pads: met1 | met1 | 0.812 | 0.0821 | 9.89 | 17 shapes, least 0.290 um at y = 33.84 |
| bias X: replica cascode source strips: li | li | none | 0.0821 | none | 17 strips, 6 licons each; no limit in the kit |
| bias ground: replica source pads: mcon | mcon | 1.8 | 0.287 | 6.26 | 7 crossings, least 5 cuts at (449.98, 29.64) |
| bias ground: replica source pads: met1 | met1 | 0.812 | 0.287 | 2.82 | 7 shapes, least 0.290 um at y = 29.59 |
| bias ground: replica source strips: li | li | none | 0.287 | none | 7 strips, 6 licons each; no limit in the kit |
| bias ground: via from the ring to the VSS pin | via | 30.4 | 1.15 | 26.5 | 105 cuts at (462.10, 26.69) |
| bias ground: met2 VSS pin to its stack | met2 | 9.87 | 1.15 | 8.58 | 3.525 um at x = 448.93 |
| bias ground: via2 up to met5 | via2 | 23.5 | 1.15 | 20.5 | 49 cuts at (446.68, 23.81) |
| bias ground: via3 up to met5 | via3 | 23.5 | 1.15 | 20.5 | 49 cuts at (446.68, 23.81) |
| bias ground: via4 up to met5 | via4 | 2.49 | 1.15 | 2.17 | 1 cut at (446.68, 23.81) |
least ratio at: bias X: met2 track to the replica cascode
density_ratio_min = 1.13217
