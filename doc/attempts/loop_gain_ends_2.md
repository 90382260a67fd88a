# DC loop gain at the span ends, attempt 2

Change: as attempt 1, MP5/MP6 96/1 (twice the gain of the PMOS cascodes), MNo 120/0.3.

| End | tt / ss_cold / ss_hot / ff_cold / ff_hot (dB) |
|---|---|
| 0.15 V | 68.1 / 65.9 / 64.7 / 71.1 / 53.7 |
| VDD - 0.15 V | 46.8 / 53.8 / 42.1 / 50.4 / 39.2 |

Cost: the top sources fall to 26 to 47 mV of saturation margin at every corner.

Schematic, from the loop bench as committed in 25d92c0 (`signoff sim signoff/lysbuf.toml loop --corner CORNER --schematic`, dc_loop_gain_low_db and dc_loop_gain_high_db from the closed-loop formula at 1 kHz), run on a working copy of the circuit with this change. That copy was never committed, so these figures and the cost cannot be rerun. The analysis of why the high end stays low is in "DC loop gain at the ends of the span" beside this record.
