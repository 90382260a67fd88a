# Floating NMOS conducts between the power-down pulls

The first whole run at ff_hot gave 22 uA of powered-down supply current against the 5 uA row. While asleep, the gate of the floating NMOS (vabn) is held only by leakage and settles near 0.5 V, so MFN conducts from the gp pull-up to the gn pull-down.

Fix: an nfet_01v8 pull-down on vabn, driven by enb, in lysbuf_classab. The block gains the port enb, which the plan's port list did not have. Measured afterwards by `signoff sim signoff/lysbuf.toml offstate --corner ff_hot` (schematic): 0.52 uA.
