# Model 7.1 dB too clean at 0.4 Vpp

At 0.4 Vpp and 100 kHz about VDD/2 the model gave -68.38 dBc and the extracted macro -61.28 dBc at tt, while at 1 Vpp the model lay 2.8 dB above the macro (`make distortion` at c27bd27, in the record Distortion of that commit). The record's separating runs show why. The macro's pad follows the in pin's own distortion (-69.9 dBc at 0.4 Vpp) and the buffer's error against the pin (-64.5 dBc), and their second harmonics add. The model had neither in the right shape:

- Its equations held no capacitance on the in pin, so the drop that the pin's current makes across the 10 kOhm source was missing. The pin's capacitance climbs from 0.29 pF at 0.43 V to 0.74 pF at VDD/2 and 0.90 pF at 1.53 V (tt).
- Its gm profile was a tanh step with a bump, fitted at 17 levels 79 mV apart. The macro's gm peaks at 1.036 of its VDD/2 value near 0.79 V and dips to 0.983 near 1.0 V, and the fit's step and bump left up to 1.7% of gm unexplained, which at 100 kHz is comparable with the harmonics themselves.

The earlier note on the profile blamed the missing output stage for the 0.4 Vpp gap. The model below still has no output stage and follows the macro there within 0.5 dB, so that was not the cause.

Fix: one profile run reads the closed loop's AC response at 49 levels from 0.15 to 0.85 of VDD, 26 mV apart at 1.8 V. The pairs' gm is taken a decade below the crossover and the pin's capacitance at 100 kHz, and both enter the model as cubic splines over the input level, the capacitance as a charge on the in pin. The splines leave 0.0014 of gm and 6.9 fF at tt. The model then gives -62.31, -72.61 and -60.83 dBc at 1 Vpp and 100 kHz, 1 Vpp and 30 kHz, and 0.4 Vpp and 100 kHz, against -60.81, -72.28 and -61.28 dBc on the macro (`signoff sim signoff/lysbuf.toml thd --corner tt` at 15b91e6).
