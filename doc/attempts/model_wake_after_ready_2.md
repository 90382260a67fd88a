# Model wake-up after t_ready, attempt 2

Change: the slew rate taken per edge (sr_rise and sr_fall from the large-step block run, each trimmed to its own edge), on top of attempt 1. The old model took the slower edge for both.

| Corner | Worst after t_ready |
|---|---|
| tt | 12.9% |
| ss_cold | 19.1% |
| ss_hot | 12.2% |
| ff_cold | 15.5% |
| ff_hot | 23.0% |

Kept, because the model should slew as the macro does on each edge. At ff_hot the rising edge is 16% faster than the falling one, so the rising cases, where the model was already early, move further from the macro. With the profile and offset fit of the same work the model bench gives 18.2% at ss_cold, 11.5% at ff_cold and 23.2% at ff_hot (`signoff sim signoff/lysbuf.toml model --corner ss_cold,ff_cold,ff_hot`, extracted).

These figures were judged by a script outside the project (model_wake_after_ready.md) and cannot be rerun as they stand.
