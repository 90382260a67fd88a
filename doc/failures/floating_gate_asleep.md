# Floating NMOS conducts between the power-down pulls

The first whole run at ff_hot gave 22 uA of powered-down supply current against the 5 uA row (`signoff sim signoff/lysbuf.toml offstate --corner ff_hot` at 7994c2d, schematic). While asleep, the gate of the floating NMOS (vabn) is held only by leakage and settles near 0.5 V, so MFN conducts from the gp pull-up to the gn pull-down. That voltage came from a probe outside the project and cannot be rerun.

Fix: an nfet_01v8 pull-down on vabn, driven by enb, in lysbuf_classab. The block gains the port enb, which the plan's port list did not have. Measured afterwards by `signoff sim signoff/lysbuf.toml offstate --corner ff_hot` at 1dc0570 (schematic): 0.52 uA.
