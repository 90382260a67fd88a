# Model wake-up after t_ready, attempt 4

Change: the output's release as a disturbance, on top of attempts 1 and 2. The model's drive steps by v_kick as the output comes on, and an input offset v_tail decays with tau_tail after the release. The three parameters were fitted to the pad of the bias block run (input at VDD/2) after enb's release, from 120 ns on, where the fast kick has passed: v_tail = 20 mV and tau_tail = 80 ns at ff_hot leave 0.38 mV rms between model and macro, with v_kick = 0. The kick itself, up by 95 mV and then down by 42 mV within 60 ns at ff_hot, fits no single step.

| Corner | Worst after t_ready |
|---|---|
| ss_cold | 18.3%, where the fit finds no tail (18.9% with the ff_hot values) |
| ff_cold | 15.4% with the ff_hot values |
| ff_hot | 44.4% |

Undone. At ff_hot the rising cases come within 8% of the macro, but the falling cases go from 15 to 20% early to 12 to 44% late. The scratch scripts of the method in model_wake_after_ready.md made the fit and the runs.

These figures were judged by a script outside the project (model_wake_after_ready.md) and cannot be rerun as they stand.
