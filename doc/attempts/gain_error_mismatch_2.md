# Gain error with mismatch, attempt 2: PMOS pair at twice the area

Change: xmp1 and xmp2 at 256/2 um (512 um2 a device), `w=256 l=2` in lysbuf_input. Every figure is from `signoff sim signoff/lysbuf.toml swing loop thd_transistor --schematic --corner tt,ss_hot,ff_hot` at a166126 with that change (schematic, the row's own seeds, 30 samples). As built the same command gives -0.214 / -0.255 / -0.212% at 3 sigma, 60.1 deg and 11.95 dB at ff_hot, and -62.3 / -59.1 / -63.1 dBc.

| | tt | ss_hot | ff_hot |
|---|---|---|---|
| Gain error, mean less 3 sigma | -0.182% | -0.218% | -0.191% |
| THD, 1 Vpp at 100 kHz | -53.6 dBc | -50.9 dBc | -53.4 dBc |

Phase margin 51.9 deg (ff_hot, 0.17 of VDD) and gain margin 9.65 dB (ff_hot, 0.83 of VDD), by double injection.

The PMOS pair carries the larger share of the step, and doubling it gives the largest single gain. Its drain capacitance on cn and its gate capacitance on sns and the in pin cost both stability rows at ff_hot, and the in pin's capacitance above the handover, which the distortion balance was set against, doubles. Not kept.
