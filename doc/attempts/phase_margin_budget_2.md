# Phase margin budget, attempt 2: the summing mirror at 128 um2

Change: attempt 1 with the summing mirror xmn5/xmn6 at 64/2 um (128 um2 a device, 8 units of 8/2 um), the same W/L of 32 (doc/attempts/phase_margin_budget_2.patch).

Why: in attempt 1 na is still the largest lag, +3.6 to +5.8 deg at ff_hot (doc/attempts/phase_margin_budget_1.md), so the mirror's gate capacitance is taken down further.

## Figures

Extracted, loop bench by double injection, phase margin (deg) and gain margin (dB):

| Level (of VDD) | tt | ff_cold | ff_hot | ff_hot, attempt 1 |
|---|---|---|---|---|
| 0.17 | 73.6 / 19.0 | 71.3 / 18.5 | 67.3 / 16.7 | 66.0 / 15.9 |
| 0.30 | 72.8 / 18.1 | 69.7 / 17.2 | 66.7 / 16.1 | 65.3 / 15.3 |
| 0.34 | 72.4 / 17.8 | 68.8 / 16.3 | 66.0 / 15.5 | 64.3 / 14.8 |
| 0.38 | 71.8 / 17.2 | 69.4 / 15.3 | 65.5 / 14.7 | 63.6 / 14.0 |
| 0.42 | 72.3 / 16.4 | 71.7 / 15.1 | 66.3 / 14.2 | 64.3 / 13.7 |
| 0.46 | 73.9 / 16.0 | 72.9 / 14.9 | 68.3 / 14.2 | 66.5 / 14.1 |
| 0.50 | 75.4 / 15.9 | 73.2 / 14.8 | 70.2 / 14.3 | 68.6 / 14.5 |
| 0.83 | 75.3 / 14.6 | 71.4 / 13.1 | 69.8 / 12.9 | 68.3 / 13.1 |

Both budgets hold at every level at the three corners where attempt 1 is tightest, with 65.5 deg at worst.

Cost, extracted:

- offset: 6.40 mV at 3 sigma of 30 samples at tt and 0.17 of VDD (sigma 1.97 mV), against the plan's 6 mV budget and 4.46 mV in attempt 1. At 0.5 and 0.83 of VDD the sigma is 1.21 and 1.16 mV, as in attempt 1, because the mirror carries the PMOS pair's current besides the branch current only at the low end.
- gain_error_mismatch: -0.362% at 3 sigma of 30 samples at ss_hot, against -0.319% in attempt 1.

Not kept, because the offset leaves its budget and the gain error grows. The model's distortion (attempt 1's reason) was not run.

## Rerun

```
bench/attempt.sh doc/attempts/phase_margin_budget_2.patch loop --corner tt,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_2.patch offset --corner tt --samples 30 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_2.patch swing --corner ss_hot --samples 30 -j 2
```

DRC and LVS of the attempt's layout were not run.
