# Two-tone OIP3

Written by `make oip3`, from one `signoff sim` run of `records/towba_oip3.toml`; it gates nothing.

The behavioural model (model/towba.va) is fitted at each locked corner to cell 3 and the terminations
of the drawn core as Magic extracts it (capacitance only), then driven alone with two tones 10 MHz
apart about each centre frequency, at -25 and -20 dBm available a tone from 50 ohm.
Fundamentals and products 2f1-f2 and 2f2-f1 come from one DFT over the last 200 ns of each run (whole
periods of the 10 MHz difference, of both tones and of both products), after 200 ns to settle;
OIP3 = Pout + (Pout - PIM3)/2 into 50 ohm, the lower of its two sides, at the lower level.
In low gain (GLO high) the model is its low-gain card, run at 1 GHz alone: the drain line's share of
each cell's current and the taps' capacitances and output conductance come from cell 3 with GLO high,
while the current limit and knee are the high-gain fit's scaled by the share, not fitted in low gain.
The transistor points are towba_amp with the extracted towba_core at tt, in each mode, with
the same tones at 1 GHz, one transient a level from the operating point, 40 ns to settle and the same
200 ns window. The gain is the weaker tone's output power less the available power a tone, in the same
run, and IIP3 = OIP3 less that gain.

![OIP3 against frequency](towba_oip3.png)

## Model, per corner

High gain:

| centre (GHz) | tt (dBm) | ss_hot (dBm) | ss_cold (dBm) | ff_cold (dBm) |
|---|---|---|---|---|
| 0.1 | 21.09 | 19.61 | 21.59 | 22.07 |
| 0.2 | 21.21 | 19.72 | 21.73 | 22.24 |
| 0.5 | 21.30 | 19.80 | 21.79 | 22.34 |
| 1 | 21.33 | 19.86 | 21.77 | 22.34 |
| 1.5 | 21.32 | 19.89 | 21.75 | 22.31 |
| 2 | 21.33 | 19.93 | 21.74 | 22.27 |
| 2.5 | 21.30 | 19.95 | 21.68 | 22.24 |
| 3 | 21.27 | 19.97 | 21.60 | 22.17 |

Both modes at 1 GHz, at the lower level:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| high gain, OIP3 (dBm) | 21.33 | 19.86 | 21.77 | 22.34 |
| high gain, gain (dB) | 12.48 | 9.90 | 13.88 | 14.88 |
| high gain, IIP3 (dBm) | 8.85 | 9.96 | 7.90 | 7.46 |
| low gain, OIP3 (dBm) | 10.61 | 9.31 | 11.45 | 11.95 |
| low gain, gain (dB) | 0.42 | -1.36 | 2.14 | 2.11 |
| low gain, IIP3 (dBm) | 10.19 | 10.67 | 9.30 | 9.84 |

## Transistors against the model

| tt, 1 GHz | OIP3 (dBm) | output power a tone (dBm) | gain (dB) | IIP3 (dBm) |
|---|---|---|---|---|
| high gain, transistors, -25 dBm a tone | 21.53 | -12.59 | 12.41 | 9.12 |
| high gain, transistors, -20 dBm a tone | 21.48 | -7.61 | 12.39 | 9.09 |
| high gain, model, -25 dBm a tone | 21.33 | -12.52 | 12.48 | 8.85 |
| high gain, transistors less model | +0.19 | | -0.07 | +0.27 |
| low gain, transistors, -25 dBm a tone | 10.59 | -24.53 | 0.47 | 10.13 |
| low gain, transistors, -20 dBm a tone | 10.46 | -19.55 | 0.45 | 10.01 |
| low gain, model, -25 dBm a tone | 10.61 | -24.58 | 0.42 | 10.19 |
| low gain, transistors less model | -0.02 | | +0.05 | -0.06 |

In high gain the model's OIP3 at 1 GHz lies within 1 dB of the transistors' (+0.19 dB).
In low gain the model's OIP3 at 1 GHz lies within 1 dB of the transistors' (-0.02 dB).
In high gain the two levels read OIP3 within 0.05 dB of each other on the transistors, and on the model within 0.06 dB at every centre (a run fails beyond 0.5 dB): tt 0.06 dB, ss_hot 0.06 dB, ss_cold 0.03 dB, ff_cold 0.05 dB.
In low gain the two levels read OIP3 within 0.13 dB of each other on the transistors, and on the model within 0.23 dB at 1 GHz (a run fails beyond 0.5 dB): tt 0.12 dB, ss_hot 0.03 dB, ss_cold 0.15 dB, ff_cold 0.23 dB.
