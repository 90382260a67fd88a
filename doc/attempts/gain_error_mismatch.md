# End-point gain error with mismatch

The project row gain_error_mismatch holds the end-point gain error from 0.15 V to VDD - 0.15 V within 0.2% at 3 sigma of 30 mismatch samples at tt, ss_hot and ff_hot. The end points use different input pairs, so the difference of the two pairs' offsets is gain error: 0.2% of the 1.32 V span at 1.62 V is 2.6 mV, and with a mean near -0.04% the 3-sigma bound needs a step of about 0.8 mV sigma.

## As built

The NMOS pair is 64/2 um (128 um2 a device) and the PMOS pair 128/2 um (256 um2), the top sources and the adder pfet_01v8 at L = 4. The last sign-off run (`signoff run signoff/lysbuf.toml`, extracted) gives:

| Corner | Mean | Sigma | Mean less 3 sigma | Within 0.2% |
|---|---|---|---|---|
| tt | -0.020% | 0.083% | -0.270% | 30 of 30 |
| ss_hot | -0.037% | 0.094% | -0.317% | 29 of 30 |
| ff_hot | -0.042% | 0.072% | -0.259% | 30 of 30 |

With the 16/2 um NMOS pair of 32 um2 the same row gave -0.40% at ss_hot (sign-off run of 71e30ae). The schematic gives -0.214 / -0.255 / -0.212% at tt, ss_hot and ff_hot (`signoff sim signoff/lysbuf.toml swing --schematic --corner tt,ss_hot,ff_hot` at a166126), less than the extraction, whose unit fingers each draw their own mismatch.

## Attempts

Each attempt is one record, run with the row's seeds on the schematic together with the loop and distortion benches, because the pairs' area is bought with their capacitance:

| Attempt | Change | ss_hot, 3 sigma | Phase margin, ff_hot | THD at tt |
|---|---|---|---|---|
| as built | | -0.255% | 60.1 deg | -62.3 dBc |
| gain_error_mismatch_1.md | NMOS pair 64/4 um | -0.242% | 55.9 deg | -59.5 dBc |
| gain_error_mismatch_2.md | PMOS pair 256/2 um | -0.218% | 51.9 deg | -53.6 dBc |
| gain_error_mismatch_3.md | both | -0.199% | 48.3 deg | -51.0 dBc |

The pairs' own threshold mismatch is the floor, and halving it needs four times the gate area. Only the last attempt meets the row, on the schematic, and it loses the phase and gain margins that the specification binds. The gate capacitance sits behind the 2 kOhm sense resistor and the in pin's 10 kOhm source, inside the loop. The row stays printed as unmet (stretch), and the datasheet gives the fraction of samples within 0.2% at each corner.

## Earlier attempts

Before the NMOS pair went back to 128 um2, three attempts on pair area and on the adder were recorded here (commits a335e17 and f360c18): 3-sigma figures of -0.43 to -0.32% at ss_hot on the schematic, with the gain margin then read by the loop bench's closed-loop formula. They were run on working copies that were never committed, so they cannot be rerun, and they are superseded by the attempts above.
