# Model's phase margin 5 deg above the macro's

The model's second pole came from the phase margin at VDD/2 that the closed-loop formula v(sns)/(v(in) - v(sns)) gives on the extracted macro, 73.19 deg at tt, and its fc from the same reading. The loop bench, which breaks the loop at the input pairs' gates by double injection, gives 68.13 deg there and 60.71 deg at ff_hot and 0.17 of VDD, where the formula gives 68.8 deg (`signoff run signoff/lysbuf.toml` at c27bd27, the loop bench's phase_margin_deg and formula_phase_margin_deg). The rail-to-rail stage also answers to the common level of its inputs, and the model, which answers only to their difference, took that common-level path into its own loop. Compared with the broken loop at 0.17 and 0.83 of VDD, the model's margin would have read about 5 deg high at every level.

Fix: the model bench fits fc and f2 to the loop at VDD/2 broken by double injection, with the loop bench's split and deck. At tt the model's own margin is then 70.33 deg at 0.17 of VDD and 68.11 deg at 0.83 of VDD against the macro's 68.19 and 67.99 deg, and at ff_hot the wake-up agreement improves from 16.8% to 11.0% (`signoff sim signoff/lysbuf.toml model --corner tt` and `--corner ff_hot` at 15b91e6). The closed loop of the macro keeps the few degrees that its common-level path adds, which the model does not have.
