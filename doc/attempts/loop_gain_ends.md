# DC loop gain at the ends of the span

The project rows loop_gain_low and loop_gain_high ask for 60 dB of DC loop gain with the input at 0.15 V and at VDD - 0.15 V, at every corner. Every figure below is schematic, from `signoff sim signoff/lysbuf.toml loop --corner CORNER` (dc_loop_gain_low_db and dc_loop_gain_high_db, taken at 1 kHz).

## Why the high end stays low

At VDD - 0.15 V the pad sources about 84 uA into the 10 kOhm load, Rprot and the supply switch take about 25 mV and 10 mV, and MPo is left about 0.12 V between drain and source. It runs in triode there. A probe of the two stages at the high end (the loop bench with v(gp) saved, run once outside the project) gave a first stage of 50 dB at tt and 48 dB at ff_hot from the input to gp, and an output stage of -5 dB and -11 dB from gp to sns. For the output stage to have gain at 0.12 V, MPo would have to stay in weak inversion at 100 to 250 uA, which takes a W/L above about 1000 for the lvt device. Such an MPo idles with about 0.3 V between gate and source at ff_hot, and the PMOS top source and cascode of the folded cascode need 2 x (VDSAT + 50 mV), about 0.36 V, under that. The headroom rule of the design and a 60 dB loop gain at the high end therefore exclude each other in this topology. A gain-boosted cascode or a third stage would be needed.

## Attempts

Each attempt has its own record: loop_gain_ends_1.md (the headroom repair), loop_gain_ends_2.md (PMOS cascodes of twice the gain) and loop_gain_ends_3.md (a wider MPo). The rows loop_gain_low and loop_gain_high list the three as out_of_reach.

The design keeps attempt 1 with MNo at 120/0.3, which lifts the low end without costing headroom: 67.5 / 65.6 / 63.8 / 70.5 / 53.5 dB at the low end and 45.4 / 52.8 / 40.7 / 48.6 / 38.0 dB at the high end. Before the matching redesign the extracted macro gave 54.4 dB at the low end at ff_hot and 37.6 to 50.5 dB at the high end (`signoff run signoff/lysbuf.toml`), and the specification's gain-error row held at every corner (0.108% at ff_hot).

## After the matching redesign

The input stage's redesign for matching (regular-VT top sources and adder at L = 4, larger pairs) leaves the output stage as it was. On the schematic (`signoff sim signoff/lysbuf.toml loop --schematic`) the low end gives 54.6 dB at ff_hot and 63 to 72 dB elsewhere, and the high end 45.4 to 59.2 dB, so both rows stay unmet for the reason above. The extracted macro gives 55.6 dB at the low end at ff_hot (65 to 71 dB elsewhere) and 44.7 to 56.8 dB at the high end, and the gain error 0.050% at worst (ff_hot), from the last `signoff run signoff/lysbuf.toml`. Both rows carry the three records as out_of_reach and stay in signoff/pending.
