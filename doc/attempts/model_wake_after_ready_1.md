# Model wake-up after t_ready, attempt 1

Change: the model's ready edge sharpened from a tanh width of 0.02 to 0.001 on the third bias lag. With the old width the output took about 0.15 us of t_ready at ss_cold to come fully on, where the macro's enb falls in under 25 ns.

| Corner | Worst after t_ready, before | After |
|---|---|---|
| tt | 37% | 10.3% |
| ss_cold | 48% | 19.1% |
| ff_cold | 58% | 16.2% |
| ff_hot | 31% | 20.7% |

Kept. Model figures against the extracted macro's wake cases of the sign-off run of 82ec8a8, with that run's fitted parameters (method in model_wake_after_ready.md).

These figures were judged by a script outside the project (model_wake_after_ready.md) and cannot be rerun as they stand.
