# Ready detector that never released at cold and high supply

The ready detector in lysbuf_bias holds enb high until the reference runs, so the output stage stays off while the bias starts. It compared two currents at its node rdyb. The pull-up was four 0.42/8 um pfet_01v8 in series with their gates at vss, whose current grows with VDD (their gate voltage is the supply) and at cold. The pull-down xmrn was a 2/2 um nfet_01v8 on vbn, an eighth of the reference, which is PTAT and falls at cold and with high resistance. The two currents moved in opposite directions over the specification's ranges.

## Failing cases

At tt and ss with 1.98 V and -40 C the chain won. rdyb settled high, enb stayed high, MPo's supply switch stayed open and both output gates stayed pulled off, so the pad rested at VDD/2 under its load. `signoff sim signoff/lysbuf.toml wake --corner tt,ss_cold --at vdd=1.98 --at temp=-40` at 8bf1b57 (extracted) gives 19.99 us at both, the whole record after enable. At ff_cold the detector kept only a small margin, and mismatch took it away: `signoff sim signoff/lysbuf.toml wake_once --corner ff_cold --samples 8` at 8bf1b57 (extracted) gives 19.99 us in sample 4. With no hysteresis, a part that had woken at a lower supply dropped out when the supply rose. In a copy of the project with 8bf1b57's lysbuf_bias.sp in place of the present one, `signoff sim signoff/lysbuf.toml supply_move --schematic` gives 490 mV between pad and in at tt and at ss_cold at -40 C.

The five corners pair cold with 1.62 V or with fast transistors, and no bench ran tt or ss at 1.98 V and cold, or the wake-up with mismatch. The settling measurement also let a buffer that never woke pass. The load held the pad flat at VDD/2 after each input edge, and the pad was judged against its own final value (0.20 us at tt with 1.98 V and -40 C).

## Fix

The detector compares two copies of the reference whose ratio is set by matched geometry:

- xmrp is one 16/2 um pfet_01v8_lvt unit of the bias mirror row on vbp (a quarter of the reference), and xmrn an 8/2 um nfet_01v8 on vbn (half of xmdn), so xmrn sinks about twice what xmrp sources at every supply, temperature and process.
- The old chain stays as a keeper. It holds rdyb up while no reference current flows, before the bias starts or without its start-up.
- xmrk, in series with xmrp, is cut once rdy is up. A released part then has xmrn against the keeper alone, which gives hysteresis.
- xmrc, a 4/2 um pfet_01v8 gate on rdyb, slows rdyb's fall by about 30 ns at tt. Without it the ready edge comes earlier, and at ss_cold with in at 0.75 of VDD the pad moves 104 mV after the edge, against 8.1 mV with it (`signoff sim signoff/lysbuf.toml wake --corner ss_cold --schematic` on a4d5fd7 and on a copy of it with the xmrc line removed).

The settling measurement now gives an edge its whole window when the pad ends it more than 10 mV from the input, as the wake measurement already did.

## Figures

`make ready_record` (doc/ready.md, schematic) holds rdyb at VDD/2 and reads the detector's currents with 30 mismatch samples at each crossing of 1.62, 1.8 and 1.98 V with -40, 27 and 125 C, for tt, ss and ff with both passive corners. xmrn's current over xmrp's and the keeper's is 1.338 at worst before the release, and over the keeper's alone 3.74 at worst after it, both at ff with high passives, 1.98 V and -40 C.

`signoff run signoff/lysbuf.toml` at a4d5fd7 (extracted) meets the rows that now bind tt and ss_cold at 1.98 V and -40 C (wake-up 1.94 us at worst, settling 1.40 us, gain error 0.021%, start-up after a 1 us ramp 1.43 us with 0.043 mV of error), the wake-up with 30 mismatch samples at ff_cold (1.13 to 1.34 us), and the supply_move_error row (0.34 mV at worst over tt, ss_cold and ff_cold at -40 and 125 C). The wake-up at the five corners is 1.03 to 3.14 us, against 3.32 us at worst before.
