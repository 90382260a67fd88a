# Gain error with mismatch, attempt 1: NMOS pair at twice the area

Change: xmn1 and xmn2 at 64/4 um (256 um2 a device), `w=64 l=4` in lysbuf_input. Every figure is from `signoff sim signoff/lysbuf.toml swing loop thd_transistor --schematic --corner tt,ss_hot,ff_hot` at a166126 with that change (schematic, the row's own seeds, 30 samples). As built the same command gives -0.214 / -0.255 / -0.212% at 3 sigma, 60.1 deg and 11.95 dB at ff_hot, and -62.3 / -59.1 / -63.1 dBc.

| | tt | ss_hot | ff_hot |
|---|---|---|---|
| Gain error, mean less 3 sigma | -0.202% | -0.242% | -0.202% |
| THD, 1 Vpp at 100 kHz | -59.5 dBc | -54.9 dBc | -59.8 dBc |

Phase margin 55.9 deg (ff_hot, 0.17 of VDD) and gain margin 11.24 dB (ff_hot, 0.83 of VDD), by double injection.

The step falls by a twentieth at ss_hot. The longer pair leaves weak inversion and its gate capacitance doubles on sns and on the in pin's 10 kOhm source, so the phase margin at ff_hot comes within 1 deg of the specification's 55 deg and the distortion rises by 3 to 4 dB. Not kept.
