# Gain error with mismatch, attempt 3: both pairs at twice the area

Change: attempts 1 and 2 together. Every figure is from `signoff sim signoff/lysbuf.toml swing loop thd_transistor --schematic --corner tt,ss_hot,ff_hot` at a166126 with that change (schematic, the row's own seeds, 30 samples). As built the same command gives -0.214 / -0.255 / -0.212% at 3 sigma, 60.1 deg and 11.95 dB at ff_hot, and -62.3 / -59.1 / -63.1 dBc.

| | tt | ss_hot | ff_hot |
|---|---|---|---|
| Gain error, mean less 3 sigma | -0.163% | -0.199% | -0.177% |
| THD, 1 Vpp at 100 kHz | -51.0 dBc | -48.5 dBc | -51.6 dBc |

Phase margin 48.3 deg (ff_hot, 0.17 of VDD) and gain margin 9.44 dB (ff_hot, 0.83 of VDD), by double injection.

The row is met on the schematic, by a hair at ss_hot. Both stability rows, which the specification binds, are lost at ff_hot, and the distortion is 11 to 14 dB worse. Not kept.
