# Release kick, attempt 1: slow gate switches

Change: the switches that connect the output pair's gates to the class-AB stacks at the ready edge (xmtp and xmtn) are 0.42/6 instead of 1/0.15 (doc/attempts/release_kick_1.patch, on 0fc5b25).

Why: at the ready edge the output pair is switched in from off and moves the same charge out of gp as into gn faster than the loop can act, so MPo turns on ahead of MNo (doc/failures/release_kick.md). With long switches the pair's gates reach the stacks over tens of nanoseconds, and the first stage was expected to steer gp and gn while the pair's current grows.

Figures, wake bench on the extracted macro:

| Corner | release_kick_mv, 0fc5b25 | release_kick_mv, attempt | wake_us, attempt |
|---|---|---|---|
| ss_hot | 46.3 | 38.1 | 1.84 |
| ff_hot | 64.6 | 120.1 | 1.32 |
| ss_cold | 12.8 | 14.3 | 3.12 |

The worst case is wake_l0.25_p0 at every corner. The kick falls a little at ss_hot and nearly doubles at ff_hot, and the wake-up at ff_hot grows from 1.09 to 1.32 us. With slow switches the output stage takes longer to act after the ready edge, and until it does the 10 kOhm load keeps pulling the pad toward VDD/2, away from its final value. Not kept.

Rerun:

```
bench/attempt.sh doc/attempts/release_kick_1.patch wake --corner ss_hot,ff_hot,ss_cold -j 2
```

The 0fc5b25 column is from `signoff sim signoff/lysbuf.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at 0fc5b25.
