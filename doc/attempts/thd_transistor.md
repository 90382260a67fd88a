# Distortion on the transistors

The project row thd_transistor holds the pad's THD (harmonics 2 to 10) for 1 Vpp at 100 kHz about VDD/2, into 10 kOhm and 20 pF, at -60 dBc or less at tt on the extracted macro. The design aims at -62 dBc, so that the model row, which follows the macro, has room.

The distortion is the loop's error at 100 kHz, which is the input's slope divided by the loop gain, modulated as the crossover moves with the input level. Through the handover both pairs carry part of the tail, each at a higher gm/ID than with the whole tail, so the crossover peaks there. Where the peak sits off the middle of the swing the error has an even part (second and fourth harmonics), and the rest is odd. The input pin adds a little of its own, because the closed-loop input capacitance changes with the pair that conducts and the source is 10 kOhm.

Every figure below is from `signoff sim signoff/lysbuf.toml thd_transistor --corner tt`, schematic unless marked, with the harmonics read from the same record.

| Attempt | Change | THD (dBc) | H2 / H3 / H4 (dBc) |
|---|---|---|---|
| before | pairs 80/1.4 and 14/2, 2.5 pF + 2.5 pF | -57.9 (extracted) | |
| 1 | pairs 128/2 and 20/4 at one gm/ID (matching redesign), 0.83 pF + 4.1 pF | -53.3 | -55.6 / -69.2 / -59.6 |
| 2 | as 1, NMOS pair 32/4, its gm/ID 13% above the PMOS pair's | -59.0 | -73.1 / -64.7 / -63.2 |
| 3 | as 2, Ccn four pieces (4.2 pF in all), crossover 3.6 MHz at tt | -59.9 | -71.5 / -65.9 / -64.2 |

Attempt 1 shows the cost of equal gm/ID (doc/failures/equal_gm_distortion.md). A scan of the NMOS pair from W/L 3.5 to 12 at L = 4 put the least THD at W/L 8 to 10; wider pairs trade the second harmonic for the third. Attempt 3 buys loop gain with stability. The loop bench still shows 12.9 dB of gain margin at ff_hot, but the double injection (`signoff sim signoff/lysbuf.toml tian --schematic --corner ff_hot,ff_cold,ss_hot --at level=0.17,0.5,0.83`) gives 9.95 dB at ff_cold and 0.83 of VDD, below the 10 dB row, against 11.7 dB with five pieces. The design therefore keeps attempt 2 with 5 pF. The NMOS pair then became 16/2 um at the same W/L, for the wake-up (doc/failures/wake_after_matching_redesign.md), which gives -58.9 dBc on the schematic; the extracted figure is the sign-off run's.

What is left is mostly the third and fourth harmonics of the crossover's peak through the handover. Flattening it needs both pairs deeper in weak inversion, and a wider PMOS pair takes the saturation margin that it needs at 0.15 V and ff_hot (doc/failures/pair_width_headroom.md). More loop gain at 100 kHz needs a higher crossover, which the true gain margin does not allow in this two-stage loop.
