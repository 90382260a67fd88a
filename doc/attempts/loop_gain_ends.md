# DC loop gain at the ends of the span

The project rows loop_gain_low and loop_gain_high ask for 60 dB of DC loop gain with the input at 0.15 V and at VDD - 0.15 V, at every corner. Every loop-gain figure below comes from the loop bench of the commit named beside it, which read the closed-loop ratio v(sns)/(v(in) - v(sns)) at 1 kHz (dc_loop_gain_low_db and dc_loop_gain_high_db), on the schematic with `signoff sim signoff/lysbuf.toml loop --schematic` and on the extracted macro with `signoff run signoff/lysbuf.toml`. Since 2e373c4 the loop bench reads the loop gain by double injection, and since b2c824d at 10 Hz. The commands below still run the old bench at their own commits.

## Why the high end stays low

At VDD - 0.15 V the pad sources about 84 uA into the 10 kOhm load, Rprot and the supply switch take about 25 mV and 10 mV (all three by hand), and MPo is left about 0.12 V between drain and source at every corner (the comment lines of `signoff sim signoff/lysbuf.toml headroom --schematic` at 25d92c0). It runs in triode there. A probe of the two stages at the high end gave a first stage of 50 dB at tt and 48 dB at ff_hot from the input to gp, and an output stage of -5 dB and -11 dB from gp to sns. That probe was the loop bench with v(gp) saved, a hand-edited copy run once outside the project, so its figures cannot be rerun. For the output stage to have gain at 0.12 V, MPo would have to stay in weak inversion at 100 to 250 uA, which takes a W/L above about 1000 for the lvt device. Such an MPo idles with about 0.3 V between gate and source at ff_hot, and the PMOS top source and cascode of the folded cascode need 2 x (VDSAT + 50 mV), about 0.36 V, under that. These last figures are estimates for a device the project never had, and no project command gives them. The headroom rule of the design and a 60 dB loop gain at the high end therefore exclude each other in this topology. A gain-boosted cascode or a third stage would be needed.

## Attempts

Each attempt has its own record beside this one: attempt 1 (the headroom repair), attempt 2 (PMOS cascodes of twice the gain) and attempt 3 (a wider MPo). The row loop_gain_high lists the three as out_of_reach, as loop_gain_low did until b2c824d.

The design keeps attempt 1 with MNo at 120/0.3, which lifts the low end without costing headroom: 67.5 / 65.6 / 63.8 / 70.5 / 53.5 dB at the low end and 45.4 / 52.8 / 40.7 / 48.6 / 38.0 dB at the high end (tt / ss_cold / ss_hot / ff_cold / ff_hot, `signoff sim signoff/lysbuf.toml loop --schematic` at 25d92c0). Before the matching redesign the extracted macro gave 54.4 dB at the low end at ff_hot and 37.6 to 50.5 dB at the high end, and the specification's gain-error row held at every corner (0.108% at ff_hot), from `signoff run signoff/lysbuf.toml` at e953eee.

## After the matching redesign

The input stage's redesign for matching (regular-VT top sources and adder at L = 4, larger pairs) leaves the output stage as it was. On the schematic (`signoff sim signoff/lysbuf.toml loop --schematic` at 2273730) the low end gives 54.6 dB at ff_hot and 65.7 to 71.5 dB elsewhere, and the high end 45.4 to 59.2 dB, so both rows stay unmet for the reason above. The extracted macro gives 55.6 dB at the low end at ff_hot (65 to 71 dB elsewhere) and 44.7 to 56.8 dB at the high end, and the gain error 0.050% at worst (ff_hot), from `signoff run signoff/lysbuf.toml` at 6376948. At that commit both rows carried the three records as out_of_reach and stood in signoff/pending.
