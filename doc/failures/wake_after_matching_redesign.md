# Wake-up slower than the model after the matching redesign

After the input stage was redesigned for matching, the model's wake-up agreement failed at three corners of the sign-off run (`signoff run signoff/lysbuf.toml` at 19fd1ea, extracted), worst 52.7% at ff_cold, which `signoff sim signoff/lysbuf.toml model --corner ff_cold` at the same commit repeats. At ff_cold the macro took 0.2 to 1.3 us longer than the model after the bias was ready in the cases that start from a long sleep, the most at a quarter of VDD (case times printed by the same command). The cases that wake again after 1 or 20 us of sleep agreed within 10 ns at three quarters of VDD, but at a quarter of VDD they were 0.7 and 0.8 us late as well. Three mechanisms were found with internal nodes saved from a hand-edited copy of the wake deck at ff_cold, so the capacitances, currents and times in the list below came from outside the project and cannot be rerun:

- vbpr, the gate of the new pfet_01v8 top sources, and addp, the adder's gate, are diode nodes with about 8 and 6 pF. In a long sleep they drift to vdd, and the 5 to 10 uA of their branches took up to 1 us to pull them back, so the first stage was not biased when enb fell.
- The NMOS pair's tail carries only the current switch's current at low input levels. After a wake-up from a high pad, sns had pulled it high, and with 128 um2 of pair it discharged through the pair's gate capacitance for about 1.5 us, moving the in pin by 0.6 mV.
- enb fell before the folded cascode had settled, and the pad first moved the wrong way.

Fix: two weak sinks pull vbpr and addp toward their running level while the bias starts (en high, enb still high; a series device on en keeps them off while asleep), and xmrn in the ready detector is 2/2 um, so enb falls 0.1 to 0.2 us later (a figure from outside the project, which cannot be rerun). The agreement was then 7.4 to 9.7% at five corners on the schematic (`signoff sim signoff/lysbuf.toml model --schematic` at 54df02b), with the NMOS pair at 20/2.5 um, but 29% at ff_hot on the extracted macro (`signoff sim signoff/lysbuf.toml model --corner ff_hot` at c6d618b), where the tail's discharge still reached the in pin. With the NMOS pair at 16/2 um (32 um2) the same command at cae2a1c gives 9.2% at ff_hot. A hand-scaled copy of the wake deck had shown 8% before that commit, a figure that cannot be rerun.

## True cause and fix

Shrinking the pair hid the second mechanism without mending it, and cost the gain error with mismatch: -0.40% at 3 sigma at ss_hot in the sign-off run of 71e30ae (extracted), where the 32/4 um pair of 128 um2 had given -0.216% (the gain-error attempts record). The cause is that the NMOS pair's tail has no current of its own below the handover, so nothing defines it: sns lifts it as a source follower while the pad is high, and when sns falls it is stranded and discharges through the pair's gate capacitance into the in pin. The same happens after every fall through the handover, not only at wake-up.

Fix, in the input stage as built now:

- A floor source (xmpf, about 0.5 uA from vbp) feeds the switch mirror's diode, so tailn and the adder both carry it at every input level, and the summing branches keep their current.
- tailn is pulled to vdd while asleep (see the note on the NMOS tail pulled to vss), and comes down through the floor while the bias starts.
- The NMOS pair is back at matching size, 64/2 um (128 um2), in weak inversion.

With the floor the tail follows sns instead of being stranded. Its motion still reaches the in pin through the larger pair's gate capacitance while the pad slews, which shows in the model's wake-up agreement (the record of the model's wake-up after the bias is ready) but not in the wake row. The figures are in the README's table, from the last sign-off run.
