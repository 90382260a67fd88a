# Model late by up to 58% after the bias is ready

Judged after t_ready, the model woke 11 to 58% later than the extracted macro over the five corners, while the whole wake-up agreed within 10.3% (model bench of `signoff run signoff/lysbuf.toml` at 82ec8a8). That bench prints the whole wake-up's agreement, t_ready and each case's times, and the figures after t_ready were worked out from them. The model's ready signal was a tanh of width 0.02 on the third of its bias lags, so the output took about 0.15 us of a 2.3 us t_ready at ss_cold to come fully on. The macro's enb falls in under 25 ns, and the output devices run within 50 to 100 ns of it. The 0.15 us and the edge times of the macro came from work outside the project, because the bench of that commit prints neither, and cannot be rerun.

Fix: the ready edge is a tanh of width 0.001, and the slew rate is taken per edge. The worst case after t_ready is now within 20% at four corners, and ff_hot stays at 23.2% (`signoff sim signoff/lysbuf.toml model` at aa3e630). The attempts on ff_hot are recorded in "Model wake-up after the bias is ready".
