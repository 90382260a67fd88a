# Distortion on the transistors

The project row thd_transistor holds the pad's THD (harmonics 2 to 10) for 1 Vpp at 100 kHz about VDD/2, into 10 kOhm and 20 pF, at -60 dBc or less at tt on the extracted macro. A monitor node comes with whatever impedance the transceiver gives it, so the deck drives the in pin directly and then through 10 kOhm, and the row reads the worse of the two. It is met: -63.24 dBc driven directly and -65.23 dBc through 10 kOhm (`signoff sim signoff/lysbuf.toml thd_transistor --corner tt` at 84fdb3a, extracted).

## What sets it

The pad carries two errors, both proportional to the input's slope:

- the loop's error, dv/dt over 2 pi times the crossover, which follows the pairs' total gm over the input level;
- the drop that the in pin's current makes across the source, which follows the pin's capacitance over the input level.

Driven directly, only the first remains. With a crossover near 3 MHz the loop's error at 100 kHz is about 17 mV, so a crossover that moves by 1% over the swing already gives distortion near -70 dBc, and a few percent give -60 dBc.

Until 84fdb3a the row read only the 10 kOhm source. It was met at -60.81 dBc because the pin's capacitance step at the handover partly cancelled the loop's error (-56.91 dBc driven directly), and the switch mirror's ratio had been chosen by a scan that tuned that cancellation (note on the in pin's capacitance step).

## Changes

The PMOS pair's wells are on vdd (83bb6dc). Their gate-to-body capacitance is then never bootstrapped, so it no longer steps where the current switch holds the tail. The in pin's own distortion behind 10 kOhm falls from -59.8 to -72.9 dBc at tt, and the pad's distortion is the loop's error at either source.

The NMOS pair's current ratio is then set by the crossover alone. Three ratios of the switch mirror were run by double injection at the eight stability levels and five corners, and 0.8 is the one whose crossover deviates least at its worst corner:

| Ratio | Mirror units (diode, tail, adder) | rms deviation of the crossover, worst corner | Spread from 0.3 to 0.5 of VDD, worst corner | Least phase margin | Least gain margin |
|---|---|---|---|---|---|
| 0.75 | 8, 6, 6 | 3.0% (ff_hot) | 8.6% (ff_hot) | 59.8 deg | 13.7 dB |
| 0.8, as built | 5, 4, 4 | 2.3% (tt) | 6.2% (ff_hot) | 59.0 deg | 13.4 dB |
| 0.86 | 7, 6, 6 | 4.2% (ss_cold) | 6.7% (ss_cold) | 58.1 deg | 13.2 dB |

The rms deviation is taken over the eight levels of each corner, from the crossover_mhz figures of the runs. The patches are doc/attempts/switch_ratio_1.patch (0.75) and switch_ratio_2.patch (0.86), both on 84fdb3a:

```
signoff sim signoff/lysbuf.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
bench/attempt.sh doc/attempts/switch_ratio_1.patch loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
bench/attempt.sh doc/attempts/switch_ratio_2.patch loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
```

The as-built crossover in MHz (the first command, at 83bb6dc, extracted):

| Corner | 0.17 | 0.3 | 0.34 | 0.38 | 0.42 | 0.46 | 0.5 | 0.83 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.80 | 2.96 | 3.01 | 2.99 | 2.94 | 2.92 | 2.92 | 3.03 |
| ss_cold | 1.88 | 1.95 | 1.96 | 2.00 | 2.01 | 2.00 | 1.98 | 2.04 |
| ss_hot | 2.28 | 2.30 | 2.32 | 2.34 | 2.33 | 2.29 | 2.24 | 2.23 |
| ff_cold | 3.86 | 4.04 | 3.93 | 3.88 | 3.88 | 3.91 | 3.94 | 4.12 |
| ff_hot | 4.15 | 4.31 | 4.24 | 4.13 | 4.06 | 4.06 | 4.08 | 4.17 |

At 92a8bc0, with the wells on the tail, the same command gave a worst rms deviation of 4.8% at tt (2.70 MHz at 0.17 of VDD rising to 3.09 MHz at 0.83).

## Corners

The row judges tt. The distortion record (`make distortion`, doc/distortion.md, extracted) and the thd runs of the two patches (`bench/attempt.sh doc/attempts/switch_ratio_N.patch thd_transistor --corner tt,ss_cold,ss_hot,ff_hot -j 2`) give the worse source at each corner:

| Ratio | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.75 | -59.88 | -55.63 | -53.48 | -61.01 |
| 0.8, as built | -63.24 | -59.29 | -57.33 | -63.31 |
| 0.86 | -63.20 | -55.91 | -60.83 | -66.12 |

Every figure is in dBc. The direct drive is the worse source except at 0.86 for tt and ss_cold, where the two lie within 0.3 dB. The distortion follows the crossover's flatness through the handover, where the sine spends its fastest part, more than its rms over all eight levels. At the ratio that flattens the crossover, ss_hot stays at -57.3 dBc and ss_cold at -59.3 dBc, below the -60 dBc that the design aims at for the hot corners. The equal-gm ratio moves with the corner. The NMOS pair's body is vss while its source follows the input, and the pair sits in weak inversion against the PMOS pair's moderate inversion, which are the likely reasons. No fixed ratio holds both slow corners, and 0.86 buys ss_hot with ss_cold and with the crossover's flatness. A total gm that a replica holds over the corners, or an NMOS pair in an isolated p-well whose body follows its source, are the structural changes left for that part. Neither was tried here.

The handover now lies lower, near 0.33 of VDD at tt, because the PMOS pair's body effect raises its threshold. A 0.4 Vpp sine about 0.25 of VDD spans it and reads -59.5 dBc through 10 kOhm, mostly second harmonic, where it read -66.8 dBc before (distortion record at 92a8bc0 and now). That case is no row.

## Cost

The figures below are extracted, each from the named command at 92a8bc0 (before) and at 83bb6dc (after).

| Figure | Before | After | Command |
|---|---|---|---|
| In pin capacitance at 0.17 / 0.5 / 0.83 of VDD, tt | 0.39 / 0.74 / 0.88 pF | 0.76 / 0.66 / 0.71 pF | `signoff sim signoff/lysbuf.toml input --corner tt --at level=...` |
| Least phase margin, eight levels, five corners | 56.6 deg (ff_hot, 0.38) | 59.0 deg (ff_hot, 0.3) | loop command above |
| Least gain margin, eight levels, five corners | 11.8 dB (ff_hot, 0.42 and 0.83) | 13.4 dB (ff_hot, 0.3) | loop command above |
| Settling, 1 V step to 0.1%, ss_cold | 1.085 us | 1.169 us | `signoff sim signoff/lysbuf.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` |
| Offset, 3 sigma of 30 samples, tt | 4.66 mV (last sign-off run) | 4.21 mV (0.17 of VDD) | `signoff sim signoff/lysbuf.toml offset --corner tt --samples 30 -j 2` |
| Gain error with mismatch, 3 sigma of 30 samples, ss_hot | -0.317% (last sign-off run) | -0.273% | `signoff sim signoff/lysbuf.toml swing --corner ss_hot --samples 30 -j 2` |

The pin's capacitance at the low end doubles, because the PMOS pair's gate capacitance is no longer bootstrapped there either. It is nearly flat, so a source impedance sees a linear load, and the datasheet gives it against the input level at every corner. Settling slows by 5 to 8% at every corner and stays within 1.5 us.

## Earlier attempts

Three attempts before the NMOS pair went to weak inversion kept the 16/2 um NMOS pair's ratio to the PMOS pair's gm/ID and moved the Miller capacitance (commits 9d4bf74, 02a5977 and 6ab9980): -53.3, -59.0 and -59.9 dBc at tt through 10 kOhm on the schematic, the last with four pieces of Ccn, which the double injection showed to leave under 10 dB of gain margin. They are superseded by the changes above.
