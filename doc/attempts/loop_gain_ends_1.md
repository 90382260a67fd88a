# DC loop gain at the span ends, attempt 1

Change: MPo 40/0.5 (from 100/0.5), PMOS unit 64/2, summing mirror 96/2, vbnc diode 3/4.

| End | tt / ss_cold / ss_hot / ff_cold / ff_hot (dB) |
|---|---|
| 0.15 V | 66.3 / 65.4 / 61.0 / 70.0 / 49.4 |
| VDD - 0.15 V | 44.7 / 54.3 / 40.7 / 48.3 / 37.4 |

Cost: none: this is the headroom repair.

Schematic, from `signoff sim signoff/lysbuf.toml loop --corner CORNER --schematic` (dc_loop_gain_low_db and dc_loop_gain_high_db at 1 kHz) on the circuit of that time. The analysis of why the high end stays low is in loop_gain_ends.md beside this record.
