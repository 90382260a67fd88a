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
