# Model wake-up after the bias is ready

The model_wake_after_ready row compares the part of the wake-up that the model computes itself: each wake case's time less t_ready, the macro's time from en to enb's release in the bias block run. The model bench prints it for every case, beside the whole wake-up that the locked model_wake_agreement row judges. The figures of the earlier circuit are from `signoff run signoff/lysbuf.toml` at 15f6d2a (extracted, the circuit with the 64/2 NMOS pair and the one-edge release of the output stage, the model with its loop fitted by double injection and its gm and pin capacitance over the input level), read from the per-case lines of each corner's command.log in the model bench's folder.

## The circuit with the matched ready detector

The ready detector now compares two matched copies of the reference (doc/failures/ready_detector_cold_high_supply.md). The ready edge comes 0.07 to 0.62 us earlier than in the table below, the most at ff_cold, where the old detector's pull-up had nearly held it. The figures are from the model bench of `signoff run signoff/lysbuf.toml` at a4d5fd7 (extracted, the model as before), read from the per-case lines of each corner's command.log.

| Corner | t_ready | Whole wake-up, worst | After t_ready, worst | Case | Macro after t_ready | Model after t_ready |
|---|---|---|---|---|---|---|
| tt | 1.12 us | 7.2% | 36.8% | wake_l0.75_s1u | 0.48 to 0.49 us at 0.25 of VDD, 0.27 to 0.34 us at 0.75 | 0.40 to 0.41 us at 0.25, 0.37 to 0.38 us at 0.75 |
| ss_cold | 2.39 us | 5.5% | 33.3% | wake_l0.75_s1u | 0.70 to 0.75 us at 0.25, 0.47 to 0.59 us at 0.75 | 0.58 us at 0.25, 0.62 us at 0.75 |
| ss_hot | 1.33 us | 6.2% | 32.6% | wake_l0.75_p1 | 0.56 to 0.57 us at 0.25, 0.31 to 0.39 us at 0.75 | 0.46 us at 0.25, 0.41 us at 0.75 |
| ff_cold | 0.85 us | 9.7% | 40.9% | wake_l0.75_s1u | 0.34 to 0.41 us at 0.25, 0.26 to 0.28 us at 0.75 | 0.35 to 0.36 us at 0.25, 0.37 to 0.38 us at 0.75 |
| ff_hot | 0.60 us | 12.9% | 30.8% | wake_l0.25_p1 | 0.39 to 0.43 us at 0.25, 0.27 to 0.29 us at 0.75 | 0.27 to 0.30 us at 0.25, 0.28 to 0.32 us at 0.75 |

The split by level is as before. With in at 0.75 of VDD the macro arrives 0.02 to 0.16 us ahead of the model, and with in at 0.25 up to 0.17 us behind it, where the output pair's switch-in kicks the pad away from its final value (70.2 mV at ff_hot, release_kick). The whole wake-up agrees within 12.9% at every corner, inside the locked row's 20%.

## The circuit with the PMOS pair's wells on a replica

The PMOS pair's wells now sit on wellp, which a replica of the current switch sets (doc/failures/pin_capacitance_step.md), beside the held tails and the output pair switched in at the ready edge. The figures below are from the model bench of `bash .ci/run` at d294cc2 (`signoff run signoff/lysbuf.toml`, extracted, the model as before), read from the per-case lines of each corner's command.log.

| Corner | t_ready | Whole wake-up, worst | After t_ready, worst | Case | Macro after t_ready | Model after t_ready |
|---|---|---|---|---|---|---|
| tt | 1.27 us | 7.2% | 41.8% | wake_l0.75_s1u | 0.48 to 0.49 us at 0.25 of VDD, 0.26 to 0.30 us at 0.75 | 0.41 us at 0.25, 0.37 to 0.38 us at 0.75 |
| ss_cold | 2.58 us | 5.1% | 33.3% | wake_l0.75_s1u | 0.70 to 0.74 us at 0.25, 0.47 to 0.54 us at 0.75 | 0.58 us at 0.25, 0.63 us at 0.75 |
| ss_hot | 1.40 us | 7.1% | 41.2% | wake_l0.75_p1 | 0.56 to 0.57 us at 0.25, 0.29 to 0.34 us at 0.75 | 0.46 us at 0.25, 0.41 us at 0.75 |
| ff_cold | 1.47 us | 5.3% | 32.7% | wake_l0.75_s1u | 0.33 to 0.41 us at 0.25, 0.28 to 0.30 us at 0.75 | 0.36 us at 0.25, 0.38 us at 0.75 |
| ff_hot | 0.69 us | 10.3% | 27.8% | wake_l0.25_p1 | 0.37 to 0.41 us at 0.25, 0.24 to 0.26 us at 0.75 | 0.28 to 0.29 us at 0.25, 0.29 to 0.31 us at 0.75 |

The split by level of the circuit with held tails (below) holds at every corner now. With in at 0.75 of VDD the macro arrives 0.05 to 0.12 us ahead of the model, because its first stage and both class-AB stacks have settled through the bias start and the output pair, switched in with MPo ahead of MNo, moves the pad toward its final value at once. With in at 0.25 of VDD the same switch-in kicks the pad away from its final value (66.9 mV at ff_hot, release_kick) and the macro arrives 0.07 to 0.16 us behind. The model holds its output at the bias state until t_ready and has neither effect. The parts after t_ready are 0.24 to 0.74 us long, so errors of about 0.1 us read as 28 to 42%. The whole wake-up agrees within 10.3% at every corner, inside the locked row's 20%.

## The circuit with held tails

Both input pairs' tails are now held near their running levels until the ready edge, and the output pair's gates are switched onto the class-AB stacks at that edge (doc/failures/release_kick.md, doc/failures/tail_stranded_at_wake.md). The figures below are from `signoff sim signoff/lysbuf.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at 0eb9323 (extracted, the model as before), read from the per-case lines of each corner's command.log.

| Corner | t_ready | Whole wake-up, worst | After t_ready, worst | Case | Macro after t_ready | Model after t_ready |
|---|---|---|---|---|---|---|
| tt | 1.19 us | 3.5% | 13.5% | wake_l0.25_p1 | 0.35 to 0.42 us | 0.35 to 0.37 us |
| ss_cold | 2.40 us | 7.1% | 50.9% | wake_l0.75_s1u | 0.39 to 0.45 us at 0.75 of VDD | 0.58 us at 0.75 of VDD |
| ss_hot | 1.32 us | 1.8% | 7.7% | wake_l0.75_p0.5 | 0.41 to 0.51 us | 0.38 to 0.49 us |
| ff_cold | 1.43 us | 3.0% | 17.7% | wake_l0.75_s1u | 0.29 to 0.40 us | 0.34 to 0.37 us |
| ff_hot | 0.66 us | 10.3% | 26.4% | wake_l0.25_p1 | 0.38 to 0.43 us at 0.25 of VDD | 0.29 to 0.31 us at 0.25 of VDD |

The macro's time after t_ready hardly depends on the pad's start any more: at ss_cold it spans 0.39 to 0.45 us over the five cases at 0.75 of VDD, against 0.37 to 0.51 us before. What is left splits by level. The output pair is switched in from off, MPo turns on ahead of MNo, and the pad moves up for a few tens of nanoseconds. With in at 0.75 of VDD that move is toward the final value, and at ss_cold the macro arrives 0.13 to 0.2 us ahead of the model. With in at 0.25 it is a kick away from the final value (65.4 mV at ff_hot in the wake bench), and at ff_hot the macro arrives about 0.1 us behind the model. The model holds its output at the bias state until t_ready and then starts its loop from there, so it has neither effect. Because t_ready at ss_cold is about twice as long as at tt, ss_hot and ff_cold while the time after it is not, the same error weighs most there.

## The earlier circuit

| Corner | t_ready | Whole wake-up, worst | After t_ready, worst | Case |
|---|---|---|---|---|
| tt | 1.17 us | 11.2% | 34.7% | wake_l0.25_p1 |
| ss_cold | 2.35 us | 9.7% | 58.2% | wake_l0.75_s1u |
| ss_hot | 1.29 us | 8.5% | 30.5% | wake_l0.75_p0 |
| ff_cold | 1.42 us | 4.3% | 26.7% | wake_l0.75_s1u |
| ff_hot | 0.65 us | 11.0% | 27.5% | wake_l0.25_p1 |

Before the model's loop was fitted by double injection (the same run at c27bd27) the worst figures after t_ready were 33.4, 70.4, 50.5, 15.4 and 41.9% in the same order, and the whole wake-up agreed within 16.8%.

### What the model lacked

At ss_cold the model's time after t_ready is one number for each level, 0.62 us at 0.25 of VDD and 0.58 us at 0.75 of VDD, whatever the pad's start and the length of the sleep. The macro's ranges from 0.67 to 0.94 us at 0.25 of VDD and from 0.37 to 0.51 us at 0.75 of VDD. Two things in the macro have no state in the model:

- The folded cascode is released as en rises, so the first stage runs through the bias start with the output stage held. It integrates the error between the in pin and the held pad, and at the ready edge its output sits wherever that error drove it, which depends on the pad's start. The model holds its whole amplifier in its bias state until t_ready.
- While the pad slews, the NMOS pair's tail follows sns, and the pair's gate capacitance moves the in pin through the 10 kOhm source. The pad follows the pin, so the last approach to the 0.1% band rings once more than the model's.

The first is the price of releasing each stage on one edge, which the review asked for (each stage's two sides together), and the second of the NMOS pair's 128 um2, which matching asks for. The model now holds the pin's capacitance over the input level as read at 100 kHz with the loop closed, which follows small signals, but not the large swing of the tail while the pad slews. A model of either mechanism needs the first stage's output and the tail as states of their own. The whole wake-up agrees within 11.2% at every corner, inside the locked row's 20%.

### Earlier attempts

The four attempts before this circuit change (model_wake_after_ready_1.md to _4.md) sharpened the model's ready edge and split its slew rate by edge (both kept in model/lysbuf.va), and tried an output turn-on delay and a release disturbance (both undone). Their figures were judged by a script outside the project on the wake times of the sign-off run of 82ec8a8, and cannot be rerun as they stand. The figures above come from the model bench itself.
