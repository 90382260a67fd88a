# Changes to the plan

The first cut on transistors departed from the plan in three places. The review of the first cut read all three and found them sound, and the plan now carries them.

| Change | Reason | Where |
|---|---|---|
| A pfet_01v8 supply switch (200/0.25 um) between vdd and the source of MPo, opened by enb | MPo is pfet_01v8_lvt for class-AB headroom at ss_cold and leaks about 0.06 uA/um at ff_hot with its gate at vdd | lysbuf_output, note output_leakage_supply_switch |
| lysbuf_classab has the port enb and pulls vabn to vss while asleep | the floating NMOS otherwise carries about 20 uA between the gp and gn pulls | lysbuf_classab, note floating_gate_asleep |
| lysbuf_input has no port vbn | the summing mirror biases itself at na and the NMOS tail mirrors the current switch, so no NMOS current source in the block needs vbn | lysbuf_input |

We also moved the MPo and MNo sizes and the folded-cascode bias away from the plan's budgets, first for headroom at ss_hot and then, after the review, for headroom at ff_hot (notes cascode_headroom and hot_corner_headroom). The output stage idles at 115 uA at tt and 59 to 204 uA over the corners (`make headroom`, schematic), inside the plan's 50 to 250 uA. The quiescent power is 390 uW at tt on the extracted macro, above the 330 uW budget and inside the 500 uW limit.

The repairs after that review keep the plan's ports. The enable that the bias hands to the other blocks (enb) is now held high until the reference runs, which is one way the review's fix for the wake-up jump named. The Miller capacitors are two 24.75 um pieces each, because the MIM generator draws 30 um at most.

The planted fault miller_cut is caught by the model's own phase margin (model_phase_margin, on the short model_loop bench) and not by the model's bandwidth, because the model bench trims fc until the model's crossover equals the macro's, so the bandwidth only relays the macro's figure. The model's second pole comes from the macro's phase margin, but nothing trims the model's margin. With Ccn at two pieces of five it falls to 47.4 deg at ff_hot against the 55 deg limit (model_loop on a patched copy, extracted).

## After the review of the matched macro

| Change | Reason | Where |
|---|---|---|
| The NMOS pair's tail is pulled to vdd while asleep, not to vss (replaced by the tail holds below) | pulled to vss, an in pin above the threshold turns the pair on from cp, which is pulled to vdd: 230.6 uA asleep at ff_hot | lysbuf_input (xmutn), note tail_pull_crowbar |
| lysbuf_bias hands out enbi (the inverted enable) and rdy (the inverse of enb) as ports; lysbuf_input takes enbi for the NMOS-side pulls, lysbuf_output takes rdy in place of en for the gp pull | both sides of the folded cascode are released as en rises, and both output gates with MPo's supply switch on the ready edge | lysbuf_bias, lysbuf_input, lysbuf_output |
| The switch mirror is eight 2/2 units in the diode and six in the tail and the adder, so the NMOS pair runs at 0.75 of the switch current, at a higher gm/ID than the PMOS pair | of 0.75, 0.8 and 0.86, 0.75 keeps the crossover by double injection flattest over the eight stability levels at the worst corner; the ratio was first 0.8, set to cancel the in pin's capacitance step against the loop's error for a 10 kOhm source, and that step is gone since the PMOS pair's wells are off the tail | lysbuf_input, doc/attempts/thd_transistor.md |
| vsw keeps its 16/2 nfet_01v8_lvt and does not follow the NMOS pair to 64/2 | at 64/2 vsw falls by about 50 mV, the handover moves toward the edge of the overlap at ss_cold, and THD at ss_hot and ss_cold rises by about 0.8 dB (schematic) | lysbuf_bias (xmds) |
| The PMOS pair's wells sit on wellp, which a replica of the current switch (four tail units into a 4/1 copy of the switch) holds 0.1 to 0.3 V above the tail's level above the handover | a well on the tail bootstraps the pair's gate capacitance only below the handover, so the in pin gains 0.5 pF above it; a well on vdd lets supply ripple into the in pin | lysbuf_input, notes on the in pin's capacitance step and on supply ripple through the wells |
| The loop bench reads the loop gain by double injection at the input pairs' sense-side gates, and the DC loop gain at 10 Hz | the closed-loop formula assumes that the amplifier answers only to the difference of its inputs; 1 kHz lies above the dominant pole at VDD/2 | lysbuf_meas/loop.py |

The NMOS pair is 128 um2 a device, as the plan now asks, and that costs phase. Its gate capacitance sits on sns behind the 2 kOhm sense resistor, well above the plan's 0.5 pF, and on the in pin's side behind the 10 kOhm source, so the loop gains a pole near 65 MHz: at ff_hot and 0.83 of VDD its phase lies 4.1 deg lower at 4 MHz and 7.8 deg lower at 10 MHz than before (loop.csv of the runs below). At ff_hot the phase margin by double injection falls from 64.6 deg to 60.1 deg at 0.17 of VDD and the gain margin from 12.95 dB to 11.95 dB at 0.83 of VDD (`signoff sim signoff/lysbuf.toml loop --schematic --corner ff_hot,ff_cold`, before and after the change). Both stay above the specification's 55 deg and 10 dB, and the phase margin now misses the plan's 65 deg budget. Two remedies were run on the schematic with `signoff sim signoff/lysbuf.toml loop esd thd_transistor --schematic` at ff_hot, ff_cold and tt, one line changed each, and neither was taken:

| Change | Phase margin, ff_hot | Gain margin, ff_hot | Other |
|---|---|---|---|
| as built | 60.1 deg | 11.95 dB | THD -62.3 dBc at tt, -63.1 dBc at ff_hot; sense ratio 0.321 at ff_cold |
| Rsense 1 kOhm (xrsense w=2.85) | 61.1 deg | 12.34 dB | sense ratio 0.340 at ff_cold |
| NMOS pair 50/2 (100 um2) | 60.9 deg | 12.41 dB | THD -61.2 dBc at tt, -61.0 dBc at ff_hot |

The extracted figures are in the README's table.

The Miller split stays at one piece on cp and five on cn. Supply and ground rejection share what the loop gain at 100 kHz gives, so the plan's 40 dB on both rails needs about 4 dB more loop gain there than a balanced split has, which the phase margin above does not leave. Ground rejection is printed at every corner (ground_rejection, stretch) and stands in signoff/pending.

## The model checked where it was not fitted

| Change | Reason | Where |
|---|---|---|
| The model's loop at VDD/2 is read by double injection at the pairs' gates, so fc and f2 follow the loop that the stability rows judge | fitted to the closed-loop formula, the model's own phase margin sits about 5 deg above the macro's true one at every level | lysbuf_meas/model_bench.py, note model_loop_on_the_formula |
| The pairs' gm over the input level is a cubic spline read at 49 levels, not a tanh step with a bump at 17 | the step and bump cannot follow the peak at the handover and the dip just above it, which set the distortion at 0.4 Vpp | model/lysbuf.va, note model_pin_capacitance |
| The model holds the in pin's capacitance over the input level as a charge, from the same profile run | the drop that the pin's current makes across the 10 kOhm source is half of the macro's distortion balance | model/lysbuf.va, note model_pin_capacitance |
| model_crossover is gone; the crossover row reads the macro's own crossover by double injection at 0.17, 0.5 and 0.83 of VDD, against the plan's 6 MHz | the fit trims the model's crossover at VDD/2 to the macro's, so the old row relayed a fitted figure | signoff/lysbuf.toml |
| The crossover and the phase margin are compared in two rows, model_loop_agreement (10%) and model_margin_agreement (5 deg) | each limit keeps its own unit and figure | signoff/lysbuf.toml |

## The handover between the pairs

| Change | Reason | Where |
|---|---|---|
| phase_margin, gain_margin and crossover read eight levels, 0.17, 0.30, 0.34, 0.38, 0.42, 0.46, 0.50 and 0.83 of VDD, and two project rows (stretch) hold the plan's 65 deg and 12 dB there | both pairs and the current switch carry signal through the handover, and the margins were worst there, where no row read them | signoff/lysbuf.limits.toml, signoff/lysbuf.toml |
| A command bench, handover, reads the loop by double injection on probed copies that hold one path through the handover at a time | the lag through the handover has several candidates (the switch, the adder's node addp, the summing mirror's node na), and only a run that takes one out at a time names the cause | lysbuf_meas/handover.py, make handover, doc/handover.md |
| Both tails are held near their running levels from sleep until the ready edge by weak currents that the pairs carry from the folding nodes' pulls, in place of the pull of tailn to vdd | pulled to vdd, the NMOS tail waited there until the bias ran and was still above 1.3 V at the ready edge at ss_hot; the holds cost about 2 uA of powered-down current at the fast corners | lysbuf_input (xmhp1 to xmhp4, xmhn1 to xmhn4), note tail_stranded_at_wake |
| Both class-AB stacks and the floating current source run from en with the first stage; the output pair's gates have nets of their own, held off until the ready edge and switched onto the stacks there | with the PMOS stack biased and the NMOS stack held, the floating PMOS dragged gp toward MPo's threshold before the release | lysbuf_classab (xmtp, xmtn, xmop, xmon), note release_kick |
| thd_transistor reads the worse of the in pin driven directly and through 10 kOhm | the row was met through 10 kOhm by a cancellation of the pin's own distortion against the loop's | bench/thd.sp, lysbuf_meas thd |
| The wake bench prints the in pin's largest departure from its source after en rises, held by a project row at 5 mV (stretch) | the pairs' gate capacitance throws charge into a monitor node at the bias start | bench/wake.sp, wake_input_kick |
| A design attempt on an unmet row is a patch on a named commit, rerun on a copy by bench/attempt.sh | a record must come from a command that anyone can rerun | bench/attempt.sh, doc/attempts/*.patch |
