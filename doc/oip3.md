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
| 0.1 | 20.16 | 17.95 | 20.99 | 21.69 |
| 0.2 | 20.32 | 18.07 | 21.12 | 21.94 |
| 0.5 | 20.39 | 18.15 | 21.19 | 22.05 |
| 1 | 20.41 | 18.18 | 21.19 | 22.08 |
| 1.5 | 20.43 | 18.23 | 21.20 | 22.05 |
| 2 | 20.43 | 18.26 | 21.19 | 22.07 |
| 2.5 | 20.45 | 18.33 | 21.17 | 22.03 |
| 3 | 20.46 | 18.38 | 21.14 | 22.01 |

## Transistors against the model

| tt, 1 GHz | OIP3 (dBm) | output power a tone (dBm) |
|---|---|---|
| transistors, -25 dBm a tone | 20.86 | -12.89 |
| transistors, -20 dBm a tone | 20.74 | -7.91 |
| model, -25 dBm a tone | 20.41 | |
| transistors less model | +0.45 | |

The model's OIP3 at 1 GHz lies within 1 dB of the transistors' (+0.45 dB).
The two levels read OIP3 within 0.12 dB of each other on the transistors, and on the model within 0.13 dB at every centre (a run fails beyond 0.5 dB): tt 0.05 dB, ss_hot 0.03 dB, ss_cold 0.03 dB, ff_cold 0.13 dB.
