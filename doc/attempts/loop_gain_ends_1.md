# DC loop gain at the span ends, attempt 1

Change: MPo 40/0.5 (from 100/0.5), PMOS unit 64/2, summing mirror 96/2, vbnc diode 3/4.

| End | tt / ss_cold / ss_hot / ff_cold / ff_hot (dB) |
|---|---|
| 0.15 V | 66.3 / 65.4 / 61.0 / 70.0 / 49.4 |
| VDD - 0.15 V | 44.7 / 54.3 / 40.7 / 48.3 / 37.4 |

Cost: none: this is the headroom repair.

Schematic, from the loop bench as committed in 25d92c0 (`signoff sim signoff/lysbuf.toml loop --corner CORNER --schematic`, dc_loop_gain_low_db and dc_loop_gain_high_db from the closed-loop formula at 1 kHz), run on a working copy of the circuit with MNo still at 60/0.3. That copy was never committed, so these figures cannot be rerun. The nearest commit, 25d92c0, is this attempt with MNo at 120/0.3, and its figures, with the analysis of why the high end stays low, are in "DC loop gain at the ends of the span" beside this record.
