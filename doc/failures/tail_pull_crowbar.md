# NMOS tail pulled to vss while asleep

The NMOS pair's tail got a sleep pull beside the other power-down pulls, first as an nfet_01v8 to vss on enbi (`xmdtn tailn enbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25`), as the plan wrote it. The powered-down supply current then rose to 230.6 uA at ff_hot (`signoff sim signoff/lysbuf.toml offstate --schematic --corner ff_hot`, with that line in place of xmutn in lysbuf_input). While asleep cp is pulled to vdd, so an in pin above the NMOS pair's threshold turns the pair on from cp into the tail pull. The offstate bench holds the in pin at VDD/2.

Fix: the tail is pulled to vdd instead (xmutn, a pfet_01v8 on en, like the cp pull-up). The pair's source then sits above its gate for any input level, and no current flows. The same command gives 1.06 uA, as before the pull existed. At wake-up the tail comes down from vdd through the floor current while the bias starts, before the ready edge.

The pull to vdd left the tail stranded there through the bias start, because the floor current comes from vbp (doc/failures/tail_stranded_at_wake.md). Both tails are now held by weak currents that the pairs carry from the folding nodes' pulls, about 1 uA each at the fast corners, which also keeps this crowbar down to that current.
