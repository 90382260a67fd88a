# Model wake-up after t_ready, attempt 3

Change: an output turn-on delay of 50 ns after t_ready, on top of attempts 1 and 2. The bias block run shows gp reaching half its step 20 to 50 ns after enb's release, depending on the corner.

| Corner | Worst after t_ready |
|---|---|
| tt | 19.1% |
| ss_cold | 27.2% |
| ss_hot | 24.3% |
| ff_cold | 23.3% |
| ff_hot | 29.8% |

Undone. The delay moves most ff_hot cases onto the macro, but the falling cases at the slow corners, which the macro's release kick speeds up, move further away, and the ff_hot case that starts at VDD (0.25 of VDD, pad held at VDD) becomes 30% late.

These figures were judged by a script outside the project (model_wake_after_ready.md) and cannot be rerun as they stand.
