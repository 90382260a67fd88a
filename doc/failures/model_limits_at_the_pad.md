# Model swing twice the macro's

The model bench took h_lo and h_hi from the pad at the ends of the DC sweep, and the model applied them to its drive before its own Rprot. The load current's drop across Rprot was then counted twice: with h_lo = 0.027 V, h_hi = 0.041 V and rprot = 300 Ohm the model's lowest pad was 52 mV and VDD less its highest pad 66 mV, where the macro gives 27 and 41 mV. The parameters, and with them the macro's swing ends, are those that `signoff sim signoff/lysbuf.toml thd --corner tt` prints at 52eedfd. Nothing compared the two, so the model's 52 and 66 mV came from a run outside the project and cannot be rerun.

Fix: the limits are taken at drv, where the model applies them (1.9 mV and 17.0 mV at ff_hot), and the model bench prints the model's swing ends beside the macro's. They now agree within 1 uV (`signoff sim signoff/lysbuf.toml model --corner ff_hot` at aa3e630), and the model_swing_ends row holds them within 10 mV at every corner.
