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
| 0.1 | 21.16 | 19.62 | 21.49 | 22.09 |
| 0.2 | 21.33 | 19.70 | 21.66 | 22.34 |
| 0.5 | 21.37 | 19.80 | 21.71 | 22.45 |
| 1 | 21.39 | 19.86 | 21.73 | 22.46 |
| 1.5 | 21.40 | 19.90 | 21.73 | 22.44 |
| 2 | 21.43 | 19.95 | 21.72 | 22.45 |
| 2.5 | 21.45 | 20.00 | 21.70 | 22.42 |
| 3 | 21.45 | 20.06 | 21.67 | 22.40 |

## Transistors against the model

| tt, 1 GHz | OIP3 (dBm) | output power a tone (dBm) |
|---|---|---|
| transistors, -25 dBm a tone | 21.65 | -12.57 |
| transistors, -20 dBm a tone | 21.54 | -7.59 |
| model, -25 dBm a tone | 21.39 | |
| transistors less model | +0.26 | |

The model's OIP3 at 1 GHz lies within 1 dB of the transistors' (+0.26 dB).
The two levels read OIP3 within 0.12 dB of each other on the transistors, and on the model within 0.11 dB at every centre (a run fails beyond 0.5 dB): tt 0.05 dB, ss_hot 0.07 dB, ss_cold 0.05 dB, ff_cold 0.11 dB.
