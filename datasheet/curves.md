# Datasheet curves

Written by `make datasheet`, from one `signoff sim` run of `datasheet/towba_datasheet.toml`: the drawn towba_core extracted by Magic with capacitance only,
in the bench parts, at the locked corners, in high gain (GLO low) unless a section says low gain
(GLO high). The noise figure is referred to 290 K at every corner; gain against drive is the
compression bench's transient.

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_hot | ss | 1.71 | 85 | low |
| ss_cold | ss | 1.71 | -40 | high |
| ff_cold | ff | 1.89 | -40 | high |

## S-parameters

![S-parameters](../doc/towba_sparameters.png)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 0.1 GHz (dB) | 12.86 | 10.50 | 14.12 | 15.13 |
| S21 at 1 GHz (dB) | 12.42 | 9.83 | 13.83 | 14.82 |
| S21 at 3 GHz (dB) | 11.86 | 9.59 | 13.04 | 14.02 |
| S21, least 0.1-3 GHz (dB) | 11.86 | 9.59 | 13.05 | 14.03 |
| S11, greatest 0.1-3 GHz (dB) | -14.06 | -12.83 | -14.51 | -14.44 |
| S22, greatest 0.1-3 GHz (dB) | -16.01 | -15.79 | -15.35 | -15.58 |

## S-parameters in low gain

![S-parameters in low gain](../doc/towba_sparameters_lg.png)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 0.1 GHz (dB) | 1.06 | -0.50 | 2.62 | 2.63 |
| S21 at 1 GHz (dB) | 0.48 | -1.34 | 2.20 | 2.21 |
| S21 at 3 GHz (dB) | 0.38 | -1.19 | 1.90 | 1.95 |
| S21, least 0.1-3 GHz (dB) | 0.38 | -1.34 | 1.90 | 1.95 |
| S11, greatest 0.1-3 GHz (dB) | -14.10 | -12.87 | -14.56 | -14.50 |
| S22, greatest 0.1-3 GHz (dB) | -13.44 | -13.07 | -14.30 | -13.03 |

## Noise figure, referred to 290 K

![Noise figure, referred to 290 K](../doc/towba_noise_figure.png)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| NF at 0.1 GHz (dB) | 6.22 | 7.06 | 5.30 | 5.47 |
| NF at 1 GHz (dB) | 4.74 | 5.95 | 3.75 | 3.61 |
| NF at 3 GHz (dB) | 4.44 | 5.63 | 3.52 | 3.30 |
| NF, greatest 0.1-3 GHz (dB) | 6.22 | 7.06 | 5.30 | 5.47 |
| NF at 1 GHz, spot bench (dB) | 4.74 | 5.95 | 3.75 | 3.61 |

## Gain against drive at 2 GHz

![Gain against drive at 2 GHz](../doc/towba_gain_drive.png)

High gain:

| available input power (dBm) | tt gain (dB) | tt compression (dB) | ff_cold gain (dB) | ff_cold compression (dB) |
|---|---|---|---|---|
| -20 | 12.18 | 0.01 | 14.49 | 0.02 |
| -15 | 12.16 | 0.03 | 14.45 | 0.05 |
| -10 | 12.09 | 0.11 | 14.34 | 0.16 |
| -6 | 11.92 | 0.28 | 14.09 | 0.42 |
| -3 | 11.61 | 0.58 | 13.62 | 0.88 |
| -1.5 | 11.34 | 0.85 | 13.20 | 1.31 |
| 0 | 10.93 | 1.27 | 12.61 | 1.89 |
| 1.5 | 10.34 | 1.86 | 11.88 | 2.62 |
| 3 | 9.54 | 2.65 | 10.97 | 3.54 |
| 4.5 | 8.56 | 3.63 | 9.88 | 4.62 |
| 6 | 7.46 | 4.74 | 8.70 | 5.80 |

Low gain:

| available input power (dBm) | tt gain (dB) | tt compression (dB) | ff_cold gain (dB) | ff_cold compression (dB) |
|---|---|---|---|---|
| -20 | 0.43 | 0.01 | 2.09 | 0.01 |
| -15 | 0.41 | 0.03 | 2.06 | 0.04 |
| -10 | 0.33 | 0.10 | 1.97 | 0.13 |
| -6 | 0.16 | 0.27 | 1.73 | 0.37 |
| -3 | -0.11 | 0.55 | 1.31 | 0.80 |
| -1.5 | -0.34 | 0.78 | 0.95 | 1.15 |
| 0 | -0.68 | 1.11 | 0.51 | 1.59 |
| 1.5 | -1.09 | 1.53 | 0.03 | 2.08 |
| 3 | -1.55 | 1.99 | -0.47 | 2.58 |
| 4.5 | -2.03 | 2.47 | -0.96 | 3.06 |
| 6 | -2.50 | 2.94 | -1.43 | 3.53 |

1 dB compression points, each interpolated linearly between the two drive levels about it; the sweep
ends at 6 dBm and is not extrapolated, so a corner still under 1 dB there is marked not reached.
Output P1dB is input P1dB plus the gain at that drive.

| mode | corner | small-signal gain (dB) | input P1dB (dBm) | gain at P1dB (dB) | output P1dB (dBm) |
|---|---|---|---|---|---|
| high gain | tt | 12.19 | -1.0 | 11.19 | 10.2 |
| high gain | ff_cold | 14.50 | -2.6 | 13.50 | 10.9 |
| low gain | tt | 0.44 | -0.5 | -0.56 | -1.1 |
| low gain | ff_cold | 2.10 | -2.1 | 1.10 | -1.0 |

- high gain: least input P1dB -2.6 dBm at ff_cold, least output P1dB 10.2 dBm at tt
- low gain: least input P1dB -2.1 dBm at ff_cold, least output P1dB -1.1 dBm at tt

## Touchstone files

towba_amp's two-port at each corner, 50 ohm, real and imaginary:

- [towba_tt.s2p](../doc/towba_tt.s2p): on in high gain, GLO low, 1.15 mA into IREF, tt, 10 MHz to 23.7137 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz
- [towba_ss_hot.s2p](../doc/towba_ss_hot.s2p): on in high gain, GLO low, 1.15 mA into IREF, ss_hot, 10 MHz to 23.7137 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz
- [towba_ss_cold.s2p](../doc/towba_ss_cold.s2p): on in high gain, GLO low, 1.15 mA into IREF, ss_cold, 10 MHz to 23.7137 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz
- [towba_ff_cold.s2p](../doc/towba_ff_cold.s2p): on in high gain, GLO low, 1.15 mA into IREF, ff_cold, 10 MHz to 23.7137 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz
- [towba_lg_tt.s2p](../doc/towba_lg_tt.s2p): on in low gain, GLO high, 1.15 mA into IREF, tt, 10 MHz to 23.7137 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz
- [towba_lg_ss_hot.s2p](../doc/towba_lg_ss_hot.s2p): on in low gain, GLO high, 1.15 mA into IREF, ss_hot, 10 MHz to 23.7137 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz
- [towba_lg_ss_cold.s2p](../doc/towba_lg_ss_cold.s2p): on in low gain, GLO high, 1.15 mA into IREF, ss_cold, 10 MHz to 23.7137 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz
- [towba_lg_ff_cold.s2p](../doc/towba_lg_ff_cold.s2p): on in low gain, GLO high, 1.15 mA into IREF, ff_cold, 10 MHz to 23.7137 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz
- [towba_off_tt.s2p](../doc/towba_off_tt.s2p): power-down, EN low and no current into IREF, tt, 10 MHz to 23.7137 GHz
- [towba_off_ss_hot.s2p](../doc/towba_off_ss_hot.s2p): power-down, EN low and no current into IREF, ss_hot, 10 MHz to 23.7137 GHz
- [towba_off_ss_cold.s2p](../doc/towba_off_ss_cold.s2p): power-down, EN low and no current into IREF, ss_cold, 10 MHz to 23.7137 GHz
- [towba_off_ff_cold.s2p](../doc/towba_off_ff_cold.s2p): power-down, EN low and no current into IREF, ff_cold, 10 MHz to 23.7137 GHz
