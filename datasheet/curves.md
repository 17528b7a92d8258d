# Datasheet curves

Written by `make datasheet`, from one `signoff sim` run of `datasheet/towba_datasheet.toml`: the drawn core,
extracted by Magic with capacitance only, in the bench parts, at the locked corners. The noise
figure is referred to 290 K at every corner; gain against drive is the compression bench's transient.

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
| S21 at 0.1 GHz (dB) | 12.46 | 10.02 | 13.88 | 14.74 |
| S21 at 1 GHz (dB) | 12.13 | 9.46 | 13.67 | 14.51 |
| S21 at 3 GHz (dB) | 11.85 | 9.53 | 13.17 | 13.96 |
| S21, least 0.1-3 GHz (dB) | 11.85 | 9.46 | 13.18 | 13.96 |
| S11, greatest 0.1-3 GHz (dB) | -14.01 | -12.65 | -14.56 | -14.49 |
| S22, greatest 0.1-3 GHz (dB) | -15.94 | -15.68 | -15.28 | -15.67 |

## Noise figure, referred to 290 K

![Noise figure, referred to 290 K](../doc/towba_noise_figure.png)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| NF at 0.1 GHz (dB) | 6.12 | 7.04 | 5.25 | 5.25 |
| NF at 1 GHz (dB) | 4.77 | 6.02 | 3.76 | 3.60 |
| NF at 3 GHz (dB) | 4.44 | 5.60 | 3.50 | 3.30 |
| NF, greatest 0.1-3 GHz (dB) | 6.12 | 7.04 | 5.25 | 5.25 |
| NF at 1 GHz, spot bench (dB) | 4.77 | 6.02 | 3.76 | 3.60 |

## Gain against drive at 2 GHz

![Gain against drive at 2 GHz](../doc/towba_gain_drive.png)

| available input power (dBm) | tt gain (dB) | tt compression (dB) | ff_cold gain (dB) | ff_cold compression (dB) |
|---|---|---|---|---|
| -20 | 12.00 | 0.01 | 14.28 | 0.01 |
| -15 | 11.98 | 0.04 | 14.25 | 0.05 |
| -10 | 11.90 | 0.12 | 14.14 | 0.15 |
| -6 | 11.71 | 0.30 | 13.89 | 0.40 |
| -3 | 11.38 | 0.64 | 13.48 | 0.82 |
| -1.5 | 11.08 | 0.93 | 13.12 | 1.17 |
| 0 | 10.65 | 1.37 | 12.57 | 1.72 |

- tt: small-signal gain 12.02 dB; 1 dB compression input -1.3 dBm
- ff_cold: small-signal gain 14.29 dB; 1 dB compression input -2.2 dBm

## Touchstone files

towba_amp's two-port at each corner, 50 ohm, real and imaginary:

- [towba_tt.s2p](../doc/towba_tt.s2p): on, 1.15 mA into IREF, tt, 10 MHz to 23.7137 GHz
- [towba_ss_hot.s2p](../doc/towba_ss_hot.s2p): on, 1.15 mA into IREF, ss_hot, 10 MHz to 23.7137 GHz
- [towba_ss_cold.s2p](../doc/towba_ss_cold.s2p): on, 1.15 mA into IREF, ss_cold, 10 MHz to 23.7137 GHz
- [towba_ff_cold.s2p](../doc/towba_ff_cold.s2p): on, 1.15 mA into IREF, ff_cold, 10 MHz to 23.7137 GHz
