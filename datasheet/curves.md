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
| S21 at 0.1 GHz (dB) | 12.84 | 10.47 | 14.08 | 15.11 |
| S21 at 1 GHz (dB) | 12.40 | 9.80 | 13.78 | 14.79 |
| S21 at 3 GHz (dB) | 11.80 | 9.52 | 12.98 | 13.89 |
| S21, least 0.1-3 GHz (dB) | 11.81 | 9.53 | 12.99 | 13.90 |
| S11, greatest 0.1-3 GHz (dB) | -14.06 | -12.83 | -14.51 | -14.43 |
| S22, greatest 0.1-3 GHz (dB) | -16.03 | -15.80 | -15.35 | -15.75 |

## S-parameters in low gain

![S-parameters in low gain](../doc/towba_sparameters_lg.png)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 0.1 GHz (dB) | 1.06 | -0.69 | 2.22 | 2.27 |
| S21 at 1 GHz (dB) | 0.44 | -1.58 | 1.77 | 1.82 |
| S21 at 3 GHz (dB) | 0.35 | -1.43 | 1.48 | 1.60 |
| S21, least 0.1-3 GHz (dB) | 0.35 | -1.58 | 1.48 | 1.60 |
| S11, greatest 0.1-3 GHz (dB) | -14.11 | -12.88 | -14.56 | -14.50 |
| S22, greatest 0.1-3 GHz (dB) | -13.01 | -13.17 | -14.45 | -11.19 |

## Noise figure, referred to 290 K

![Noise figure, referred to 290 K](../doc/towba_noise_figure.png)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| NF at 0.1 GHz (dB) | 6.21 | 7.05 | 5.30 | 5.47 |
| NF at 1 GHz (dB) | 4.74 | 5.96 | 3.76 | 3.61 |
| NF at 3 GHz (dB) | 4.45 | 5.66 | 3.54 | 3.30 |
| NF, greatest 0.1-3 GHz (dB) | 6.21 | 7.05 | 5.30 | 5.47 |
| NF at 1 GHz, spot bench (dB) | 4.74 | 5.96 | 3.76 | 3.61 |

## Gain against drive at 2 GHz

![Gain against drive at 2 GHz](../doc/towba_gain_drive.png)

| available input power (dBm) | tt gain (dB) | tt compression (dB) | ff_cold gain (dB) | ff_cold compression (dB) |
|---|---|---|---|---|
| -20 | 12.15 | 0.01 | 14.41 | 0.02 |
| -15 | 12.13 | 0.03 | 14.38 | 0.05 |
| -10 | 12.05 | 0.11 | 14.27 | 0.16 |
| -6 | 11.88 | 0.28 | 14.02 | 0.41 |
| -3 | 11.57 | 0.59 | 13.57 | 0.86 |
| -1.5 | 11.30 | 0.86 | 13.14 | 1.28 |
| 0 | 10.89 | 1.27 | 12.56 | 1.86 |

- tt: small-signal gain 12.16 dB; 1 dB compression input -1.0 dBm
- ff_cold: small-signal gain 14.43 dB; 1 dB compression input -2.5 dBm

## Touchstone files

towba_amp's two-port at each corner, 50 ohm, real and imaginary:

- [towba_tt.s2p](../doc/towba_tt.s2p): on in high gain, GLO low, 1.15 mA into IREF, tt, 10 MHz to 23.7137 GHz
- [towba_ss_hot.s2p](../doc/towba_ss_hot.s2p): on in high gain, GLO low, 1.15 mA into IREF, ss_hot, 10 MHz to 23.7137 GHz
- [towba_ss_cold.s2p](../doc/towba_ss_cold.s2p): on in high gain, GLO low, 1.15 mA into IREF, ss_cold, 10 MHz to 23.7137 GHz
- [towba_ff_cold.s2p](../doc/towba_ff_cold.s2p): on in high gain, GLO low, 1.15 mA into IREF, ff_cold, 10 MHz to 23.7137 GHz
- [towba_lg_tt.s2p](../doc/towba_lg_tt.s2p): on in low gain, GLO high, 1.15 mA into IREF, tt, 10 MHz to 23.7137 GHz
- [towba_lg_ss_hot.s2p](../doc/towba_lg_ss_hot.s2p): on in low gain, GLO high, 1.15 mA into IREF, ss_hot, 10 MHz to 23.7137 GHz
- [towba_lg_ss_cold.s2p](../doc/towba_lg_ss_cold.s2p): on in low gain, GLO high, 1.15 mA into IREF, ss_cold, 10 MHz to 23.7137 GHz
- [towba_lg_ff_cold.s2p](../doc/towba_lg_ff_cold.s2p): on in low gain, GLO high, 1.15 mA into IREF, ff_cold, 10 MHz to 23.7137 GHz
- [towba_off_tt.s2p](../doc/towba_off_tt.s2p): power-down, EN low and no current into IREF, tt, 10 MHz to 23.7137 GHz
- [towba_off_ss_hot.s2p](../doc/towba_off_ss_hot.s2p): power-down, EN low and no current into IREF, ss_hot, 10 MHz to 23.7137 GHz
- [towba_off_ss_cold.s2p](../doc/towba_off_ss_cold.s2p): power-down, EN low and no current into IREF, ss_cold, 10 MHz to 23.7137 GHz
- [towba_off_ff_cold.s2p](../doc/towba_off_ff_cold.s2p): power-down, EN low and no current into IREF, ff_cold, 10 MHz to 23.7137 GHz
