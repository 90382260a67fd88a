# Model 3.4 dB too distorted after the matching redesign

After the input stage was resized for matching, the model gave -54.65 dBc for 1 Vpp at 100 kHz at tt against -58.05 dBc on the extracted macro (rows thd and thd_transistor of `signoff run signoff/lysbuf.toml` at 82ec8a8). The model's handover profile was fitted to the crossover at 17 input levels. With the new pairs the crossover swings from 0.89 to 1.11 of its VDD/2 value over the span, but the loop gain at 100 kHz and at 1 MHz swings only from 0.89 to 1.04. These ratios came from AC runs made by hand on the decks in the model bench's block folder (extracted, tt), outside the project, and cannot be rerun. The poles near the crossover move with the level as well, so the crossover exaggerates the change of the pairs' gm, and the gm is what sets the follower's error at 100 kHz.

Fix: the profile is fitted to the loop gain a decade below the crossover at each level. The model then gives -56.52 dBc (`signoff sim signoff/lysbuf.toml thd --corner tt` at aa3e630), 1.5 dB from the macro. At 0.4 Vpp the model gives -64.6 dBc and the macro -57.9 dBc (`make distortion` at aa3e630, as in the record Distortion), because the model has no output stage and so none of the macro's crossover distortion about VDD/2, where the load current changes sign.
