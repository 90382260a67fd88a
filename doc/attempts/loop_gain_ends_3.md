# DC loop gain at the span ends, attempt 3

Change: as attempt 1, MPo 60/0.5, MNo 120/0.3.

| End | tt / ss_cold / ss_hot / ff_cold / ff_hot (dB) |
|---|---|
| 0.15 V | 67.4 / 65.6 / 63.6 / 70.6 / 52.0 |
| VDD - 0.15 V | 47.7 / 54.4 / 42.8 / 51.1 / 39.7 |

Cost: the PMOS cascodes fall to 35 to 44 mV at ff_hot.

Schematic, from the loop bench as committed in 25d92c0 (`signoff sim signoff/lysbuf.toml loop --corner CORNER --schematic`, dc_loop_gain_low_db and dc_loop_gain_high_db from the closed-loop formula at 1 kHz), run on a working copy of the circuit with this change. That copy was never committed, so these figures and the cost cannot be rerun. The analysis of why the high end stays low is in "DC loop gain at the ends of the span" beside this record.
