# Model late by up to 58% after the bias is ready

Judged after t_ready, the model woke 11 to 58% later than the extracted macro over the five corners (model bench of the sign-off run of 82ec8a8), while the whole wake-up agreed within 10.3%. The model's ready signal was a tanh of width 0.02 on the third of its bias lags, so the output took about 0.15 us of a 2.3 us t_ready at ss_cold to come fully on. The macro's enb falls in under 25 ns, and the output devices run within 50 to 100 ns of it.

Fix: the ready edge is a tanh of width 0.001, and the slew rate is taken per edge. The worst case after t_ready is now within 20% at four corners. ff_hot stays at 23.2%, recorded in doc/attempts/model_wake_after_ready.md.
