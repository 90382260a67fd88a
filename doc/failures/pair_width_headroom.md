# PMOS pair out of saturation at ff_hot

A first redesign of the input stage widened the PMOS pair to 160/1.4 um for a higher gm/ID and raised vbnc so the longer summing mirror kept its margin. With the input at 0.15 V at ff_hot the pair's drain-source margin fell to -23 mV: the wider pair lowered the tail by about 40 mV, and the higher vbnc lifted cn by 69 mV at ff_hot but only 39 mV at ss_cold, because the weak-inversion cascode's VGS falls faster with temperature than the strong-inversion reference diode's. That redesign was never committed, so these figures, the margin from `signoff sim signoff/lysbuf.toml headroom --schematic` on a working copy, cannot be rerun.

Fix: the PMOS pair keeps the old W/L at 128/2 um (twice the area), so its VSG at ff_hot is as before, the summing mirror is 96/3, and vbnc's diode 2.7/4. With the input at 0.15 V the pair keeps 52 mV at ff_hot and the mirror 53 mV at ss_cold (`signoff sim signoff/lysbuf.toml headroom --schematic --corner ff_hot,ss_cold` at 85e92f6).
