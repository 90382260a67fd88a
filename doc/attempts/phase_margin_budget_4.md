# Phase margin budget, attempt 4: a seventh Miller piece

Change: attempt 1 with a seventh piece of the 20.2 um MIM unit on cn, so Ccn is 5.8 pF and the Miller capacitance 6.6 pF in all (doc/attempts/phase_margin_budget_4.patch). The layout draws the piece with the others.

Why: the lags that the handover record finds lie at fixed frequencies, so a lower crossover leaves them less phase to take.

## Figures

Extracted, loop bench by double injection, phase margin (deg) and gain margin (dB):

| Level (of VDD) | tt | ff_cold | ff_hot | ff_hot, attempt 1 |
|---|---|---|---|---|
| 0.17 | 74.5 / 19.4 | 72.3 / 18.8 | 68.8 / 17.0 | 66.0 / 15.9 |
| 0.30 | 73.9 / 18.6 | 70.9 / 17.6 | 68.2 / 16.5 | 65.3 / 15.3 |
| 0.34 | 73.4 / 18.4 | 70.0 / 17.0 | 67.5 / 16.1 | 64.3 / 14.8 |
| 0.38 | 72.9 / 18.0 | 71.0 / 16.3 | 67.1 / 15.4 | 63.6 / 14.0 |
| 0.42 | 73.6 / 17.5 | 73.5 / 16.5 | 68.2 / 15.2 | 64.3 / 13.7 |
| 0.46 | 75.5 / 17.6 | 74.8 / 16.5 | 70.4 / 15.6 | 66.5 / 14.1 |
| 0.50 | 77.1 / 17.7 | 75.2 / 16.4 | 72.4 / 16.0 | 68.6 / 14.5 |
| 0.83 | 77.3 / 16.2 | 73.7 / 14.6 | 72.3 / 14.3 | 68.3 / 13.1 |

The crossover falls to 2.05 to 3.33 MHz over these points.

Cost, extracted: the settling of the settle bench's 1 V step is 1.540 us at ss_cold (rising edge), against the specification's 1.5 us, which attempt 1 meets with 1.322 us. tt gives 0.882 us, ss_hot 1.064 us, ff_cold 0.713 us and ff_hot 0.501 us.

Not kept, because the locked settling row fails.

## Rerun

```
bench/attempt.sh doc/attempts/phase_margin_budget_4.patch loop --corner tt,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_4.patch settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
```

DRC and LVS of the attempt's layout were not run.
