# Release kick, attempt 2: the output pair's PMOS side biased through the wait

Change: the output pair's floating PMOS (xmfp) takes its gate from vabp again, so it is biased from en as the stack is, and gp's pull-up (xmpu) is 6/0.25 instead of 1/0.15 (doc/attempts/release_kick_2.patch, on 0fc5b25). The floating NMOS stays switched in at the ready edge. The layout draws the wider pull-up. At 10 um it reaches down into the gate bar of MPo's supply switch and LVS finds rdy shorted to enb, so 6 um is used.

Why: biased through the wait, xmfp no longer has to turn on at the ready edge, so only the NMOS side dumps charge there. The stronger pull-up was to hold gp at vdd against xmfp's current until the release.

Figures, wake bench on the extracted macro:

| Corner | release_kick_mv, 0fc5b25 | release_kick_mv, attempt | wake_us, attempt |
|---|---|---|---|
| ss_hot | 46.3 | 67.6 | 1.80 |
| ff_hot | 64.6 | 52.9 | 1.08 |
| ss_cold | 12.8 | 46.4 | 3.10 |

The worst case is wake_l0.25_p1 at ss_hot and wake_l0.25_p0 at the other two corners. The kick falls at ff_hot and rises at the slow corners, most at ss_cold. With gp at vdd and gn at vss, xmfp's gate drive is the sum of both stack diodes' gate-source voltages, which is largest at ss_cold. Its current flows from the gp pull-up into the gn pull-down through the whole wait, drags gn toward MNo's threshold and gp toward MPo's, and both output devices then start from wherever that crowbar left them. A wider pull-up holds gp better but raises the crowbar current by as much. Not kept.

Rerun:

```
bench/attempt.sh doc/attempts/release_kick_2.patch wake --corner ss_hot,ff_hot,ss_cold -j 2
```

The 0fc5b25 column is from `signoff sim signoff/lysbuf.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at 0fc5b25.
