# Distortion on the transistors

The project row thd_transistor holds the pad's THD (harmonics 2 to 10) for 1 Vpp at 100 kHz about VDD/2, into 10 kOhm and 20 pF, at -60 dBc or less at tt on the extracted macro. A monitor node comes with whatever impedance the transceiver gives it, so the deck drives the in pin directly and then through 10 kOhm, and the row reads the worse of the two. It is met: -61.76 dBc driven directly and -63.59 dBc through 10 kOhm (`signoff sim signoff/lysbuf.toml thd_transistor --corner tt` at 13765ec, extracted). The design aims at -62 dBc, which this misses by 0.24 dB.

## What sets it

The pad carries two errors, both proportional to the input's slope:

- the loop's error, dv/dt over 2 pi times the crossover, which follows the pairs' total gm over the input level;
- the drop that the in pin's current makes across the source, which follows the pin's capacitance over the input level.

Driven directly, only the first remains. With a crossover near 3 MHz the loop's error at 100 kHz is about 17 mV, so a crossover that moves by a few percent over the swing gives distortion near -60 dBc.

Until 84fdb3a the row read only the 10 kOhm source. It was met at -60.81 dBc because the pin's capacitance step at the handover partly cancelled the loop's error (-56.91 dBc driven directly), and the switch mirror's ratio had been chosen by a scan that tuned that cancellation (note on the in pin's capacitance step).

## Changes

The PMOS pair's wells are off the tail (note on the in pin's capacitance step). Tied to vdd they cost supply rejection (note on supply ripple through the wells), so they sit on wellp, a level that a replica of the current switch sets 0.1 to 0.3 V above the tail's level above the handover. Their gate-to-body capacitance is never bootstrapped and no longer steps where the switch holds the tail. The in pin's own distortion behind 10 kOhm falls from -59.8 to -75.0 dBc at tt, and the pad's distortion is the loop's error at either source.

The NMOS pair's current ratio is then set by the crossover alone. Three ratios of the switch mirror were run by double injection at the eight stability levels and five corners, and 0.75 is the one whose crossover deviates least at its worst corner:

| Ratio | Mirror units (diode, tail, adder) | rms deviation of the crossover, worst corner | Spread over the eight levels, worst corner | Least phase margin | Least gain margin |
|---|---|---|---|---|---|
| 0.75, as built | 8, 6, 6 | 2.2% (ff_cold) | 7.4% (ss_hot) | 57.9 deg | 12.1 dB |
| 0.8 | 5, 4, 4 | 3.1% (tt) | 9.6% (tt) | 57.1 deg | 11.8 dB |
| 0.86 | 7, 6, 6 | 4.9% (tt) | 16.2% (tt) | 56.1 deg | 11.6 dB |

The rms deviation and the spread (greatest over least, less one) are taken over the eight levels of each corner from the crossover_mhz figures of the runs. The two other ratios are doc/attempts/switch_ratio_1.patch (0.8) and switch_ratio_2.patch (0.86), both on 13765ec:

```
signoff sim signoff/lysbuf.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
bench/attempt.sh doc/attempts/switch_ratio_1.patch loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
bench/attempt.sh doc/attempts/switch_ratio_2.patch loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at level=0.17,0.3,0.34,0.38,0.42,0.46,0.5,0.83 -j 2
```

The as-built crossover in MHz (the first command, at 13765ec, extracted):

| Corner | 0.17 | 0.3 | 0.34 | 0.38 | 0.42 | 0.46 | 0.5 | 0.83 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.79 | 2.83 | 2.88 | 2.94 | 2.94 | 2.88 | 2.83 | 2.91 |
| ss_cold | 1.88 | 1.93 | 1.93 | 1.94 | 1.96 | 1.94 | 1.90 | 1.94 |
| ss_hot | 2.27 | 2.26 | 2.26 | 2.27 | 2.29 | 2.28 | 2.23 | 2.13 |
| ff_cold | 3.82 | 3.91 | 3.98 | 3.93 | 3.81 | 3.77 | 3.78 | 3.99 |
| ff_hot | 4.04 | 4.10 | 4.18 | 4.23 | 4.17 | 4.05 | 3.97 | 4.02 |

At 92a8bc0, with the wells on the tail and the ratio at 0.8, the same command gave a worst rms deviation of 4.8% at tt (2.70 MHz at 0.17 of VDD rising to 3.09 MHz at 0.83), 56.6 deg and 11.8 dB.

## Corners

The row judges tt. The worse source at each corner, in dBc, from `signoff sim signoff/lysbuf.toml thd_transistor --corner tt,ss_cold,ss_hot,ff_hot -j 2` at 13765ec and from the same bench through the attempt runner (`bench/attempt.sh doc/attempts/switch_ratio_N.patch thd_transistor --corner tt,ss_cold,ss_hot,ff_hot -j 2`):

| Ratio | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.75, as built | -61.76 | -56.87 | -55.43 | -61.67 |
| 0.8 | -61.58 | -59.58 | -59.35 | -64.06 |
| 0.86 | -58.20 | -55.20 | -58.90 | -64.51 |

The direct drive is the worse source in every case. The distortion record (`make distortion`, doc/distortion.md) gives both sources and the harmonics.

At the slow corners the distortion does not follow the small-signal crossover. At ss_hot the as-built crossover varies by only 2.1% rms, yet the THD is -55.4 dBc, mostly second harmonic (-57.6 dBc), and the less flat 0.8 reads 4 dB better. The likely cause is large-signal: the loop's error at 100 kHz is largest at the slow corners, and the NMOS pair in weak inversion compresses sooner with it than the PMOS pair in moderate inversion, so the pairs' effective gm differs from their small-signal gm at the sine's fastest point. No run here separates that. A total gm that a replica holds over the corners, or an NMOS pair with a wider linear range, would address it, and neither was tried. So ss_hot and ss_cold stay below the -60 dBc that the design aims at, ff_hot meets it, and tt misses the aim of -62 dBc by 0.24 dB.

## Cost

Extracted, from the named command at 92a8bc0 (before) and at 13765ec (after), or from the last sign-off run where the table says so:

| Figure | Before | After | Command |
|---|---|---|---|
| In pin capacitance at 0.17 / 0.3 / 0.5 / 0.83 of VDD, tt | 0.39 / 0.35 / 0.74 / 0.88 pF | 0.78 / 0.77 / 0.76 / 0.85 pF | `signoff sim signoff/lysbuf.toml input --corner tt --at level=0.17,0.3,0.5,0.83 -j 2` |
| Least phase margin, eight levels, five corners | 56.6 deg (ff_hot, 0.38) | 57.9 deg (ff_hot, 0.38) | the loop command above |
| Least gain margin, eight levels, five corners | 11.8 dB (ff_hot) | 12.1 dB (ff_hot, 0.38) | the loop command above |
| Settling, 1 V step to 0.1%, ss_cold / tt | 1.085 / 0.613 us | 1.255 / 0.696 us | `signoff sim signoff/lysbuf.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` |
| Supply rejection at 100 kHz, ss_cold / tt | 41.5 / 44.8 dB (last sign-off run) | 40.6 / 44.3 dB | `signoff sim signoff/lysbuf.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` |
| Start-up on a 1 us ramp, ss_cold | 2.49 us (last sign-off run) | 2.72 us | `signoff sim signoff/lysbuf.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` |
| Quiescent power, tt | 385 uW (last sign-off run) | 393 uW | `signoff sim signoff/lysbuf.toml power --corner tt -j 2` |
| Offset, 3 sigma of 30 samples, tt | 4.66 mV (last sign-off run) | 4.13 mV (0.17 of VDD) | `signoff sim signoff/lysbuf.toml offset --corner tt --samples 30 -j 2` |
| Gain error with mismatch, 3 sigma of 30 samples, ss_hot | -0.317% (last sign-off run) | -0.297% | `signoff sim signoff/lysbuf.toml swing --corner tt,ss_hot,ff_hot --samples 30 -j 2` |
| Wake-up, worst case, ss_cold | 3.29 us (last sign-off run) | 3.25 us | `signoff sim signoff/lysbuf.toml wake offstate esd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` |
| Powered-down current, ff_hot | 1.05 uA (last sign-off run) | 1.05 uA | the same command |

The pin's capacitance at the low end doubles, because the PMOS pair's gate capacitance is no longer bootstrapped there either. It is nearly flat, so a source impedance sees a linear load, and the datasheet gives it against the input level at every corner. The replica's four tail units add 5 uA. The lower NMOS tail slows the rising step and lowers the loop gain at 100 kHz with the input at VDD/2, so settling and supply rejection lose margin: psrr_corners holds 40 dB by 0.6 dB at ss_cold.

## Earlier attempts

Three attempts before the NMOS pair went to weak inversion kept the 16/2 um NMOS pair's ratio to the PMOS pair's gm/ID and moved the Miller capacitance (commits 9d4bf74, 02a5977 and 6ab9980): -53.3, -59.0 and -59.9 dBc at tt through 10 kOhm on the schematic, the last with four pieces of Ccn, which the double injection showed to leave under 10 dB of gain margin. They are superseded by the changes above.
