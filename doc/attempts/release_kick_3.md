# Release kick, attempt 3: stronger tail holds

Change: each tail hold is two 0.42/8 devices in series instead of four, for about twice the hold current (doc/attempts/release_kick_3.patch, on 0fc5b25). The layout draws the shorter chains.

Why: the held tails sit one gate-source voltage at the hold current from the pairs' inputs. More hold current brings them closer to their running levels, so the first stage is nearer its running state at the ready edge.

Figures, wake and offstate benches on the extracted macro:

| Corner | release_kick_mv, 0fc5b25 | release_kick_mv, attempt | wake_input_kick_mv, attempt | wake_us, attempt |
|---|---|---|---|---|
| ss_hot | 46.3 | 46.0 | 29.8 | 1.83 |
| ff_hot | 64.6 | 64.3 | 53.3 | 1.09 |
| ss_cold | 12.8 | 13.2 | 25.8 | 3.09 |

The worst case is wake_l0.25_p0 at every corner. The kick does not move, which shows that the tails no longer set it, and the input kick falls by 2 to 4 mV (56.9, 32.6 and 28.0 mV at 0fc5b25 in the same order). The cost is the sleep current: the off current is 8.07 uA at ff_cold and 5.80 uA at ff_hot, above the 5 uA limit (4.07 and 3.43 uA at 0fc5b25). Not kept.

Rerun:

```
bench/attempt.sh doc/attempts/release_kick_3.patch wake --corner ss_hot,ff_hot,ss_cold -j 2
bench/attempt.sh doc/attempts/release_kick_3.patch offstate --corner ff_cold,ff_hot -j 2
```

The 0fc5b25 figures are from `signoff sim signoff/lysbuf.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` and `signoff sim signoff/lysbuf.toml offstate --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at 0fc5b25.
