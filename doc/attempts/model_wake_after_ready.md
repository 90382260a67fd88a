# Model wake-up after the bias is ready

The model_wake_after_ready row compares the part of the wake-up that the model computes itself: each wake case's time less t_ready, the macro's time from en to enb's release in the bias block run. Before this work the model's time after t_ready was 11 to 58% off the macro's over the five corners (sign-off run of the extracted macro, model bench at every corner), while the whole wake-up agreed within 10.3%.

We made four attempts, one record each (model_wake_after_ready_1.md to _4.md). The first two are kept in model/lysbuf.va, and the last two were undone. The last sign-off run gives 23.2% at ff_hot and 11 to 18% at the other corners.

## What the model lacks

The macro's output does not come up as a clean slew from its held state. When enb releases the output stage, gn rises within 25 ns and gp settles in 50 to 100 ns, so the pad first kicks down by about 0.1 V and then recovers (bias block run with i(vdd), v(gp), v(gn) and v(pad) saved, 25 ns steps after the release, at ss_cold, tt and ff_hot). The kick helps a falling wake case and delays a rising one, and its size moves with the corner. At ff_hot the macro also settles into the 0.1% band with a small overshoot and a slow tail (2.4 mV above its final value 250 ns after the release in a rising case), so every case there takes about 60 ns longer than the model's clean second-order response.

The fourth attempt treated the release as a disturbance of its own, fitted to the bias block run, and made the worst case 44%. The macro's release does not add to the pad's slew the same way wherever the pad starts, so one disturbance fitted at VDD/2 does not carry over. A model of it would need the output stage's two gates as states of their own, with their pull-up and pull-down currents taken from block runs. We left it out, because the locked wake row (the whole wake-up, within 20%) holds with 7.2% at worst.

## Method

The attempts were judged by a scratch script in /tmp, not committed. It compiles a copy of the model, reads the parameters and the macro's wake times from the command.log of each corner of the sign-off run of 82ec8a8 (`signoff run signoff/lysbuf.toml`, extracted), reruns the ten wake cases on the model, and prints the worst case after t_ready. Attempt 4 took its parameters and wake times from the model bench run of the kept changes instead. The kept changes were then run through the model bench of the committed tree (`signoff sim signoff/lysbuf.toml model --corner ss_cold,ff_cold,ff_hot`), and the whole sign-off run gives the figures in signoff/pending.
