# NMOS tail stranded at vdd through the wake-up

While asleep the NMOS pair's tail was pulled to vdd (xmutn on en), because a pull to vss crowbarred through the pair (doc/failures/tail_pull_crowbar.md). The only current that brings the tail down after en rises is the switch mirror's floor, which comes from vbp and so flows only once the bias runs. At ss_hot, with in at 0.25 of VDD and the pad released from VDD, tailn was still above 1.3 V at the ready edge and reached its running level only when the pad settled. The pair's gate capacitance then moved the in pin through its source while the tail came down. The wake deck of 92a8bc0 does not save tailn, so that run cannot show the tail itself.

Fix: the pull is replaced by a weak hold. Four 0.42/8 nfets in series on enb sink about 1 uA from tailn at the fast corners from sleep until the ready edge, and four pfets on rdy do the same into the PMOS tail. Each pair carries its hold current from the folding nodes' pulls, so its tail sits one gate-source voltage from the higher (NMOS) or lower (PMOS) of in and sns, near its running level. The wake deck now saves tailn, and `make wake_record` (doc/wake.md) draws it beside the pad at ss_hot on the extracted macro.

The holds cost sleep current. `signoff sim signoff/lysbuf.toml offstate --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at 0eb9323 (extracted) gives an off current of 4.07 uA at ff_cold and 3.43 uA at ff_hot, against 1.05 uA before and the 5 uA limit. The sleep edge excursion stays at 0.162 V (ff_hot).
