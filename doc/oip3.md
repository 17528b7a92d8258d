# Two-tone OIP3

Written by `make oip3`, from one `signoff sim` run of `records/towba_oip3.toml`; it gates nothing.

The behavioural model (model/towba.va) is fitted at each locked corner to cell 3 and the terminations
of the drawn core as Magic extracts it (capacitance only), then driven alone with two tones 10 MHz
apart about each centre frequency, at -25 and -20 dBm available a tone from 50 ohm.
Fundamentals and products 2f1-f2 and 2f2-f1 come from one DFT over the last 200 ns of each run (whole
periods of the 10 MHz difference, of both tones and of both products), after 200 ns to settle;
OIP3 = Pout + (Pout - PIM3)/2 into 50 ohm, the lower of its two sides, at the lower level.
The transistor point is towba_amp with the extracted towba_core at tt, with the same tones
at 1 GHz, one transient a level from the operating point, 40 ns to settle and the same 200 ns window.

![OIP3 against frequency](towba_oip3.png)

## Model, per corner

| centre (GHz) | tt (dBm) | ss_hot (dBm) | ss_cold (dBm) | ff_cold (dBm) |
|---|---|---|---|---|
| 0.1 | 21.06 | 19.46 | 21.40 | 21.98 |
| 0.2 | 21.19 | 19.59 | 21.56 | 22.24 |
| 0.5 | 21.26 | 19.67 | 21.63 | 22.34 |
| 1 | 21.29 | 19.70 | 21.63 | 22.34 |
| 1.5 | 21.28 | 19.74 | 21.61 | 22.30 |
| 2 | 21.27 | 19.78 | 21.60 | 22.27 |
| 2.5 | 21.25 | 19.79 | 21.52 | 22.20 |
| 3 | 21.21 | 19.83 | 21.44 | 22.13 |

## Transistors against the model

| tt, 1 GHz | OIP3 (dBm) | output power a tone (dBm) |
|---|---|---|
| transistors, -25 dBm a tone | 21.49 | -12.61 |
| transistors, -20 dBm a tone | 21.42 | -7.63 |
| model, -25 dBm a tone | 21.29 | |
| transistors less model | +0.21 | |

The model's OIP3 at 1 GHz lies within 1 dB of the transistors' (+0.21 dB).
The two levels read OIP3 within 0.07 dB of each other on the transistors, and on the model within 0.12 dB at every centre (a run fails beyond 0.5 dB): tt 0.05 dB, ss_hot 0.06 dB, ss_cold 0.06 dB, ff_cold 0.12 dB.
