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
| S21 at 0.1 GHz (dB) | 12.84 | 10.46 | 14.08 | 15.10 |
| S21 at 1 GHz (dB) | 12.44 | 9.84 | 13.82 | 14.83 |
| S21 at 3 GHz (dB) | 12.16 | 9.89 | 13.31 | 14.26 |
| S21, least 0.1-3 GHz (dB) | 12.16 | 9.84 | 13.32 | 14.27 |
| S11, greatest 0.1-3 GHz (dB) | -14.05 | -12.82 | -14.51 | -14.43 |
| S22, greatest 0.1-3 GHz (dB) | -15.92 | -15.71 | -15.26 | -15.61 |

## Noise figure, referred to 290 K

![Noise figure, referred to 290 K](../doc/towba_noise_figure.png)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| NF at 0.1 GHz (dB) | 6.21 | 7.05 | 5.29 | 5.47 |
| NF at 1 GHz (dB) | 4.73 | 5.95 | 3.75 | 3.61 |
| NF at 3 GHz (dB) | 4.38 | 5.51 | 3.48 | 3.27 |
| NF, greatest 0.1-3 GHz (dB) | 6.21 | 7.05 | 5.29 | 5.47 |
| NF at 1 GHz, spot bench (dB) | 4.73 | 5.95 | 3.75 | 3.61 |

## Gain against drive at 2 GHz

![Gain against drive at 2 GHz](../doc/towba_gain_drive.png)

| available input power (dBm) | tt gain (dB) | tt compression (dB) | ff_cold gain (dB) | ff_cold compression (dB) |
|---|---|---|---|---|
| -20 | 12.32 | 0.01 | 14.59 | 0.01 |
| -15 | 12.30 | 0.03 | 14.56 | 0.05 |
| -10 | 12.22 | 0.10 | 14.45 | 0.15 |
| -6 | 12.06 | 0.27 | 14.21 | 0.40 |
| -3 | 11.77 | 0.56 | 13.77 | 0.83 |
| -1.5 | 11.51 | 0.82 | 13.34 | 1.26 |
| 0 | 11.09 | 1.24 | 12.76 | 1.85 |

- tt: small-signal gain 12.33 dB; 1 dB compression input -0.8 dBm
- ff_cold: small-signal gain 14.60 dB; 1 dB compression input -2.4 dBm

## Touchstone files

towba_amp's two-port at each corner, 50 ohm, real and imaginary:

- [towba_tt.s2p](../doc/towba_tt.s2p): on, 1.15 mA into IREF, tt, 10 MHz to 23.7137 GHz
- [towba_ss_hot.s2p](../doc/towba_ss_hot.s2p): on, 1.15 mA into IREF, ss_hot, 10 MHz to 23.7137 GHz
- [towba_ss_cold.s2p](../doc/towba_ss_cold.s2p): on, 1.15 mA into IREF, ss_cold, 10 MHz to 23.7137 GHz
- [towba_ff_cold.s2p](../doc/towba_ff_cold.s2p): on, 1.15 mA into IREF, ff_cold, 10 MHz to 23.7137 GHz
- [towba_off_tt.s2p](../doc/towba_off_tt.s2p): power-down, EN low and no current into IREF, tt, 10 MHz to 23.7137 GHz
- [towba_off_ss_hot.s2p](../doc/towba_off_ss_hot.s2p): power-down, EN low and no current into IREF, ss_hot, 10 MHz to 23.7137 GHz
- [towba_off_ss_cold.s2p](../doc/towba_off_ss_cold.s2p): power-down, EN low and no current into IREF, ss_cold, 10 MHz to 23.7137 GHz
- [towba_off_ff_cold.s2p](../doc/towba_off_ff_cold.s2p): power-down, EN low and no current into IREF, ff_cold, 10 MHz to 23.7137 GHz
