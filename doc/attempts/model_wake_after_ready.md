# Model wake-up after the bias is ready

The model_wake_after_ready row compares the part of the wake-up that the model computes itself: each wake case's time less t_ready, the macro's time from en to enb's release in the bias block run. The model bench prints it for every case, beside the whole wake-up that the locked model_wake_agreement row judges. Every figure below is from `signoff sim signoff/lysbuf.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` (extracted, the circuit with the 64/2 NMOS pair and the one-edge release of the output stage), read from the per-case lines of each corner's command.log.

| Corner | t_ready | Whole wake-up, worst | After t_ready, worst | Case |
|---|---|---|---|---|
| tt | 1.17 us | 7.2% | 33.4% | wake_l0.75_p1 |
| ss_cold | 2.35 us | 9.5% | 70.4% | wake_l0.75_s1u |
| ss_hot | 1.29 us | 9.3% | 50.5% | wake_l0.75_p0 |
| ff_cold | 1.42 us | 3.3% | 15.4% | wake_l0.75_s1u |
| ff_hot | 0.65 us | 16.8% | 41.9% | wake_l0.25_p1 |

## What the model lacks

At ss_cold the model's time after t_ready is one number for each level, 0.69 us at 0.25 of VDD and 0.63 us at 0.75 of VDD, whatever the pad's start and the length of the sleep. The macro's ranges from 0.67 to 0.94 us at 0.25 of VDD and from 0.37 to 0.51 us at 0.75 of VDD. Two things in the macro have no state in the model:

- The folded cascode is released as en rises, so the first stage runs through the bias start with the output stage held. It integrates the error between the in pin and the held pad, and at the ready edge its output sits wherever that error drove it, which depends on the pad's start. The model holds its whole amplifier in its bias state until t_ready.
- While the pad slews, the NMOS pair's tail follows sns, and the pair's gate capacitance moves the in pin through the 10 kOhm source. The pad follows the pin, so the last approach to the 0.1% band rings once more than the model's.

The first is the price of releasing each stage on one edge, which the review asked for (each stage's two sides together), and the second of the NMOS pair's 128 um2, which matching asks for. A model of either needs the first stage's output and the pin as states of their own, which is model work beyond this circuit change. The whole wake-up agrees within 16.8% at every corner, inside the locked row's 20%.

## Earlier attempts

The four attempts before this circuit change (model_wake_after_ready_1.md to _4.md) sharpened the model's ready edge and split its slew rate by edge (both kept in model/lysbuf.va), and tried an output turn-on delay and a release disturbance (both undone). Their figures were judged by a script outside the project on the wake times of the sign-off run of 82ec8a8, and cannot be rerun as they stand. The figures above come from the model bench itself.
