# Phase margin budget, attempt 3: the adder at a sixteenth of its area

Change: attempt 1 with the adder xmp9, xmp10 and xmp11 at a sixteenth of their gate area, in 8/1 um units instead of 32/4 um (48/1, 24/1 and 24/1 um), the same W/L. The layout gives the adder a unit of its own in the top-source row and keeps the row's order and centroids (doc/attempts/phase_margin_budget_3.patch).

Why: through the handover the adder's diode node addp is the second lag after na, and with the NMOS pair alone it sets the gain margin (doc/handover.md, the adder_buffered column; +1.9 deg at ff_hot and 0.4 of VDD in attempt 1).

## Figures

Extracted, loop bench by double injection, phase margin (deg) and gain margin (dB):

| Level (of VDD) | tt | ff_cold | ff_hot | ff_hot, attempt 1 |
|---|---|---|---|---|
| 0.17 | 72.4 / 18.2 | 70.0 / 17.6 | 66.0 / 15.8 | 66.0 / 15.9 |
| 0.30 | 71.8 / 17.4 | 68.7 / 16.2 | 65.8 / 15.1 | 65.3 / 15.3 |
| 0.34 | 71.7 / 16.9 | 68.6 / 15.9 | 65.5 / 14.8 | 64.3 / 14.8 |
| 0.38 | 71.7 / 16.8 | 69.3 / 16.9 | 65.5 / 14.9 | 63.6 / 14.0 |
| 0.42 | 72.2 / 17.5 | 71.0 / 18.5 | 66.2 / 15.6 | 64.3 / 13.7 |
| 0.46 | 73.5 / 18.7 | 72.0 / 19.1 | 67.8 / 16.8 | 66.5 / 14.1 |
| 0.50 | 74.7 / 19.6 | 72.2 / 19.2 | 69.4 / 17.8 | 68.6 / 14.5 |
| 0.83 | 74.3 / 18.7 | 70.3 / 17.6 | 68.7 / 16.4 | 68.3 / 13.1 |

Both budgets hold at every level at the three corners, and the gain margin at 0.83 of VDD rises by 3.3 dB at ff_hot.

Cost, extracted:

- gain_error_mismatch: -0.317% at 3 sigma of 30 samples at ss_hot (-0.319% in attempt 1), but -0.401% at 3 sigma of 100 samples with seed 41, against -0.262% in attempt 1 with the same samples. The 30-sample figure is a lucky draw. The adder's mismatch reaches only the NMOS pair's end, and a sixteenth of the area makes its threshold spread four times as wide.
- offset: 6.00 mV at 3 sigma of 30 samples at tt, now at 0.83 of VDD, the NMOS pair's end, against the 6 mV budget.

Not kept, because the gain error with mismatch grows. Source degeneration on res_high_po cannot win the matching back. xmp10 and xmp11 share the folding nodes with the top sources, about 0.22 V below vdd, and carry about 7 uA each at ff_hot and 0.83 of VDD (the handover bench's operating point, extracted), so about 50 mV is all that a degeneration resistor can take. With a gm/ID of about 15 /V, an estimate for the 24/1 um copies at that current, that divides the threshold mismatch by about 1.75, against the factor of 4 that the sixteenth of the area costs.

## Rerun

```
bench/attempt.sh doc/attempts/phase_margin_budget_3.patch loop --corner tt,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_3.patch swing --corner ss_hot --samples 30 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_3.patch swing --corner ss_hot --samples 100 --seed 41 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_3.patch offset --corner tt --samples 30 -j 2
```

DRC and LVS of the attempt's layout were not run.
