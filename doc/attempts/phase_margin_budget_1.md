# Phase margin budget, attempt 1: a smaller summing mirror and a sixth Miller piece

Change: the summing mirror xmn5/xmn6 at 80/2.5 um (200 um2 a device) instead of 96/3 um (288 um2), at the same W/L of 32, so its bias and saturation margins stay as they are, and a sixth piece of the 20.2 um MIM unit on cn (Ccn 4.97 pF, 5.8 pF in all). The miller_cut fault's patch follows the new Ccn line (doc/attempts/phase_margin_budget_1.patch).

Why: the handover record (doc/handover.md) finds the mirror's diode node na to be the largest lag at every level and corner, +5.1 to +9.2 deg. A smaller mirror takes its gate capacitance off na, as far as the offset allows. The sixth piece lowers the crossover away from na and the other poles after the first stage, as far as the settling at ss_cold allows.

This change was committed as 07d8c18 and taken back in 2dea7dc, because the model's distortion no longer agrees with the macro's (doc/failures/mirror_model_distortion.md).

## Figures

Extracted, loop bench by double injection, phase margin (deg) and gain margin (dB):

| Level (of VDD) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot, circuit as it is |
|---|---|---|---|---|---|---|
| 0.17 | 72.4 / 18.3 | 77.3 / 21.3 | 72.9 / 18.1 | 70.0 / 17.7 | 66.0 / 15.9 | 60.7 / 14.0 |
| 0.30 | 71.7 / 17.5 | 75.7 / 19.2 | 72.7 / 17.7 | 68.2 / 16.5 | 65.3 / 15.3 | |
| 0.34 | 71.0 / 17.2 | 75.6 / 19.0 | 72.5 / 17.5 | 67.0 / 15.7 | 64.3 / 14.8 | 58.1 / 12.8 |
| 0.38 | 70.2 / 16.7 | 75.2 / 18.7 | 72.2 / 17.4 | 67.5 / 14.8 | 63.6 / 14.0 | 56.6 / 12.0 |
| 0.42 | 70.6 / 16.1 | 74.7 / 18.5 | 71.7 / 17.3 | 70.0 / 15.1 | 64.3 / 13.7 | |
| 0.46 | 72.4 / 16.1 | 75.6 / 18.0 | 72.0 / 16.9 | 71.4 / 15.1 | 66.5 / 14.1 | |
| 0.50 | 74.0 / 16.3 | 77.3 / 17.8 | 73.2 / 16.9 | 71.8 / 15.0 | 68.6 / 14.5 | |
| 0.83 | 74.0 / 14.9 | 78.8 / 17.2 | 77.2 / 16.3 | 69.9 / 13.3 | 68.3 / 13.1 | 61.3 / 11.8 |

The gain margin budget holds at every level and corner. The phase margin budget is missed at ff_hot and 0.34, 0.38 and 0.42 of VDD, by 1.4 deg at worst. The crossover is 1.58 to 3.77 MHz over all forty points, against 1.84 to 4.28 MHz in the last sign-off run.

The circuit as it is, for comparison: 0.17 and 0.83 of VDD from doc/handover.md (`make handover`, at adf3b37), 0.34 of VDD from the same record, 0.38 of VDD from `signoff sim signoff/lysbuf.toml loop --corner ff_hot --at level=0.38 -j 2` at 92a8bc0.

With the change, the separating runs of the handover bench give at ff_hot: summing mirror +3.6 deg at 0.17 of VDD and +5.8 deg at 0.4, adder +0.0 and +1.9 deg, switch -0.0 and +1.0 deg. The summing mirror is still the largest lag everywhere, +3.1 to +5.8 deg over tt, ff_cold and ff_hot at 0.17, 0.34, 0.4 and 0.83 of VDD.

Cost, extracted:

| Row | With the change | As it is |
|---|---|---|
| settling, ss_cold | 1.322 us | 1.085 us |
| offset, 3 sigma of 30 samples, tt | 4.46 mV | 4.66 mV |
| gain_error_mismatch, 3 sigma of 30 samples, ss_hot | -0.319% | -0.317% |
| the same with 100 samples, seed 41 | -0.262% | -0.349% |
| THD of the macro at 1 Vpp and 100 kHz, tt | -60.73 dBc | -60.81 dBc |
| THD of the model at the same point | -63.65 dBc | -62.31 dBc |
| model_thd_agreement | 2.92 dB | 1.50 dB |

Not kept, because model_thd_agreement, a project row that was met, leaves its 2 dB. The 30-sample gain error is 0.002 points worse as well, although the same circuit gives less spread with 100 samples.

## Rerun

```
bench/attempt.sh doc/attempts/phase_margin_budget_1.patch loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_1.patch offset --corner tt --samples 30 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_1.patch swing --corner ss_hot --samples 30 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_1.patch swing --corner ss_hot --samples 100 --seed 41 -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_1.patch settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_1.patch thd --corner tt -j 2
bench/attempt.sh doc/attempts/phase_margin_budget_1.patch handover --corner tt,ff_cold,ff_hot --at level=0.17,0.34,0.4,0.83 -j 2
```

The figures for the circuit as it is come from the same benches on the circuit of 92a8bc0, which 2dea7dc restores unchanged: `signoff sim signoff/lysbuf.toml offset --corner tt --samples 30 -j 2`, `signoff sim signoff/lysbuf.toml swing --corner ss_hot --samples 30 -j 2`, the same with `--samples 100 --seed 41` and `signoff sim signoff/lysbuf.toml thd --corner tt -j 2`. The settling and ground rejection as it is are the README's, from the last sign-off run.

On 07d8c18 the drawn configuration's DRC and LVS passed (`signoff run signoff/lysbuf_drawn.toml --only drc,lvs`), the headroom bench gave the saturation margins of doc/headroom.md unchanged (`signoff sim signoff/lysbuf.toml headroom --schematic -j 2`), and these runs gave no miss that the circuit as it is does not have: `signoff sim signoff/lysbuf.toml settle psrr offstate --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (psrr_corners 41.2 dB and ground_rejection 26.2 dB at ss_cold, sleep_edge_excursion 0.179 V at ff_hot), `signoff sim signoff/lysbuf.toml wake startup power esd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (wake_up 3.26 us at ss_cold, release_kick 72.2 mV at ss_hot), `signoff sim signoff/lysbuf.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (model_margin_agreement 4.5 deg at ff_hot, model_wake_after_ready 50.4% at tt) and `signoff sim signoff/lysbuf.toml model_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (model_phase_margin 68.8 deg at ff_hot).
