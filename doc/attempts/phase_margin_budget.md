# Phase margin budget through the handover

The project rows phase_margin_budget and gain_margin_budget hold the loop, broken at the pairs' sense-side gates by double injection, to the plan's 65 deg and 12 dB at 0.17, 0.30, 0.34, 0.38, 0.42, 0.46, 0.50 and 0.83 of VDD. The circuit as it is meets the specification's 55 deg and 10 dB everywhere, with 56.6 deg at ff_hot and 0.38 of VDD (`signoff sim signoff/lysbuf.toml loop --corner ff_hot --at level=0.38 -j 2` at 92a8bc0) and 11.8 dB at ff_hot and 0.4 and 0.83 of VDD (doc/handover.md), extracted. Both budget rows stayed unmet after four recorded attempts. They are stretch rows and gate nothing.

Since then the PMOS pair's wells moved onto a replica of the current switch's source, and the switch mirror to 0.75 of the switch current (doc/attempts/thd_transistor.md). On that circuit the sign-off run gives 57.8 deg at ff_hot and 0.38 of VDD and 12.08 dB at the same point, so the gain margin budget is met at every level and corner and the phase margin budget is not (`bash .ci/run` at d294cc2, extracted). The handover record was made again on that circuit (doc/handover.md, `make handover` at e4ba723), and na is still the largest lag at every level, +5.3 to +9.2 deg. The attempts below were run on the circuit before that change, and their record names its base.

## Where the lag is

The handover bench reads the loop on probed copies, each with one node or device made ideal (`make handover` at adf3b37, extracted, tt, ff_cold and ff_hot at 0.17, 0.34, 0.4 and 0.83 of VDD; doc/handover.md now holds the same runs on the present circuit):

- The summing mirror's diode node na is the largest lag in every run. Buffering its gates lifts the margin by +5.1 to +9.2 deg, most at ff_hot and 0.4 of VDD, and by +5.8 deg at ff_hot and 0.17 of VDD. xmn5 and xmn6 carry 576 um2 of gate on na.
- The adder's diode node addp costs +1.0 to +2.5 deg through the handover and nothing below it. With the NMOS pair alone it sets the gain margin: +4.7 to +7.8 dB at 0.83 of VDD.
- The current switch, replaced by a DC source, gives +0.7 to +2.0 deg through the handover. At 0.83 of VDD, where the PMOS pair is off and the switch sees the signal only through the pair's gate capacitance, the same probe costs 1.7 to 2.4 deg of phase margin and gives 3.9 to 5.3 dB of gain margin.
- The switch mirror's node swd and the top sources' capacitance on cp and cp1 cost nothing that matters (0.8 deg at most).
- Below the handover the NMOS pair runs on the switch mirror's floor, and turning it off with its tail lifts the margin by 2.6 to 3.5 deg at 0.17 of VDD.

So the dip through the handover is the summing mirror's lag, which grows there, with the adder's and the switch's on top. At the ends of the span na's pole remains, with the output stage, Rprot into the load and the sense pole, which no probe here separates.

## Attempts

| Attempt | Change | Worst phase margin | Worst gain margin | What stops it |
|---|---|---|---|---|
| phase_margin_budget_1.md | summing mirror 200 um2, sixth Miller piece on cn | 63.6 deg, ff_hot, 0.38 | 13.05 dB, ff_hot, 0.83 | model_thd_agreement 2.92 dB against 2 dB |
| phase_margin_budget_2.md | attempt 1 with the mirror at 128 um2 | 65.5 deg, ff_hot, 0.38 | 12.9 dB, ff_hot, 0.83 | offset 6.40 mV against the 6 mV budget, gain error with mismatch -0.362% |
| phase_margin_budget_3.md | attempt 1 with the adder at a sixteenth of its area | 65.5 deg, ff_hot, 0.38 | 14.8 dB, ff_hot, 0.34 | gain error with mismatch -0.401% over 100 samples, against -0.262% |
| phase_margin_budget_4.md | attempt 1 with a seventh Miller piece | 67.1 deg, ff_hot, 0.38 | 14.3 dB, ff_hot, 0.83 | settling 1.540 us at ss_cold against 1.5 us |

Every figure is extracted, from `bench/attempt.sh` on the record's patch; attempt 1 covers all five corners, the others tt, ff_cold and ff_hot.

## What stops them

The summing mirror sets the offset at 0.17 of VDD. There it carries the output branch's current and the PMOS pair's drain current, so its threshold mismatch reaches the input with a larger weight than a pair device's. Its area can therefore fall only to about 200 um2 before the offset leaves the plan's 6 mV. Source degeneration, which would keep the matching with less gate, has no room: xmn5 keeps 52 mV of saturation margin at ss_cold and 0.15 V, and the PMOS pair, whose drains sit on the mirror's cascode nodes, 53 mV at ff_hot and 0.15 V (doc/headroom.md). A lower gm/ID would need the same headroom.

The adder's area holds the gain error with mismatch, because its mismatch reaches only the NMOS pair's end of the span. Its copies share the folding nodes with the top sources, about 0.22 V below vdd, and each carries about 7 uA at ff_hot and 0.83 of VDD (the handover bench's operating point), so degeneration can take about 50 mV there and win back less than half of what a sixteenth of the area loses.

The crossover can come down by one Miller piece before the settling at ss_cold leaves 1.5 us. That piece, with the mirror at 200 um2, meets the gain margin budget everywhere and leaves the phase margin 1.4 deg short at ff_hot in the handover. It also moves the model's distortion by 1.3 dB where the macro's moves by 0.1 dB, so the model's distortion agreement fails (doc/failures/mirror_model_distortion.md). A faster summing mirror is therefore kept only with a model whose distortion follows it.

What would meet the budget is a summing mirror that matches without its gate capacitance on the signal path, for example a mirror whose large devices carry only the bias while a small one carries the signal, or a first stage whose difference-to-single conversion does not pass through a mirror. Both are changes of the architecture, and the plan's review would see them first.
