# Pad kick when the output stage is released

At wake-up the pulls on cp, pa and gp let go as en rose, and those on cn, na, gn and MPo's supply switch on the ready edge, so the output stage started from half-released gates and the pad jumped away from its final value. The wake bench's release_kick_mv gave 77.7 mV at ff_hot and 149.9 mV at ss_cold (`signoff sim signoff/lysbuf.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at 36aa39d, extracted).

Fix: each stage is released by one edge. Both sides of the folded cascode let go as en rises (the NMOS side now on enbi, the inverted enable), so the first stage has settled through the bias start, and both output gates let go with MPo's supply switch on the ready edge (gp on rdy, gn on enb). The last sign-off run gives 21.7 to 71.0 mV over the corners (`signoff run signoff/lysbuf.toml`, extracted).

What is left is the floating class-AB pair's own turn-on: released from the rails, it moves both output gates toward their idle levels faster than the loop can act, and 10 mV at 20 pF allows only about 0.2 pC of uncontrolled charge. Releasing the whole stage on the ready edge, or holding the floating PMOS off until then as well, made it worse, and a soft start of the output stage was not kept; those trials ran in a scratch copy outside the project and their figures cannot be rerun. The row stays printed as unmet (stretch).
