# Pad kick when the output stage is released

At wake-up the folded cascode and the class-AB stacks run from en, and the ready edge releases the output stage: gp's pull on rdy, gn's pull and MPo's supply switch on enb. The wake bench's release_kick_mv is the pad's largest move away from its final value after that edge.

## Cause

Before 99bca84, xmpd held vabn at vss until the ready edge, while the PMOS stack already ran from en. The output pair's floating PMOS (xmfp) was therefore biased through the whole wait and conducted from gp, held at vdd by the 1/0.15 pull-up, into gn, held at vss. The pull-up cannot hold gp against that current, so gp sank toward MPo's threshold before the release. At the ready edge MPo conducted while gn was still near its pull, and the pad jumped up at every input level. The row only sees that jump when the final value lies below the pad, which is the case with in at 0.25 of VDD. The wake bench gives 71.0 mV at ss_hot in wake_l0.25_p1 (`signoff sim signoff/lysbuf.toml wake --corner ss_hot` at 92a8bc0, extracted).

Releasing the NMOS stack with the first stage does not help by itself. With both floating devices biased and gp and gn held at the rails, the pair conducts from one pull to the other, and a stronger gp pull only raises that current (attempt 2 keeps the PMOS side biased behind a 6/0.25 pull-up).

## Fix

The circuit now follows the order that the plan gives for the wake-up:

- Both class-AB stacks and the floating current source run from en with the first stage (xmpd on enbi), so pa and na settle through the bias start.
- The output pair's gates have their own nets (vabpo and vabno). They are held off while the buffer waits, vabpo at vdd by xmop on rdy and vabno at vss by xmon on enb, and switched onto the stacks at the ready edge by xmtp (nfet on rdy) and xmtn (pfet on enb). Each switch only conducts once the pull beside it has let go, so the stacks are never shorted to a rail.
- gp and gn stay at the rails until the ready edge, and no current flows between their pulls.
- Both input pairs' tails are held near their running levels by weak currents until the ready edge (doc/wake.md), so the PMOS pair runs when the output stage is released.

The wake bench at 0eb9323 gives 12.6 mV (ss_cold) to 65.4 mV (ff_hot) (`signoff sim signoff/lysbuf.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, extracted):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| release_kick_mv | 30.0 | 12.6 | 47.8 | 12.7 | 65.4 |

Every largest kick is in a case with in at 0.25 of VDD, and the cases at 0.75 stay within a few millivolts.

## What is left

The output pair now starts from off with gp at vdd and gn at vss. Once switched in, the floating pair moves the same charge out of gp as into gn, faster than the loop can act. gn carries MNo's gate, about twice MPo's, so gp reaches MPo's threshold first and the pad moves up for a few tens of nanoseconds. At 20 pF, 10 mV allows about 0.2 pC of uncontrolled charge. A capacitor on gp that would balance the two gates loads the node that sets the second pole, and the margins have no room for it.

The row stays unmet after three recorded attempts, doc/attempts/release_kick_1.md to release_kick_3.md.
