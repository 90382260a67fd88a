Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and worked by hand calculation from the requirements and the plan. The table keeps each finding, the fix that went into the plan or the circuit, and the test or run that covers it now. A second review of the plan added the case W1, the review of the first cut on transistors added D1 to D7, the review of the drawn macro added E1 to E10, the review of the matched macro added F1 to F8, and the review of the mended input stage added G1 to G6. Figures named here are schematic figures from ``signoff run signoff/lysbuf.toml`` before the macro was drawn, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At tt with the input at 0.17 of VDD only the PMOS pair conducts, and a pair sized for gm/ID alone has a 3-sigma offset of 9.2 to 10.9 mV.
     - serious
     - Both pairs are sized by gate area (PMOS 110 um2, NMOS 28 um2 a device), the PMOS unit and the summing mirror carry 128 to 256 um2.
     - offset row at 0.17, 0.5 and 0.83 of VDD, 30 samples
   * - R2
     - Crossover spread of 3.6 times (both pairs at mid-supply, Rb and MIM spread) against a 2.5 times window.
     - serious
     - One tail steered by a current switch, so one pair's gm sets the crossover, and the bias gives the weak-inversion pairs a gm that follows 1/Rb.
     - loop rows at three levels and five corners (crossover_mhz is printed), settling row
   * - R3
     - A 5 V/us slew budget needs a crossover of 8 to 12 MHz, which stability forbids.
     - serious
     - Slew budget of 2 V/us at the slowest corner, settling budget 0.9 us.
     - settling row at five corners
   * - R4
     - The 10 kOhm load draws 84 uA through the pad source, against the 1 uA leakage row.
     - serious
     - The offstate bench has no load and reads the pad current alone.
     - off_pad_leak row
   * - R5
     - start_us goes negative when the pad is inside the band before the ramp ends.
     - serious
     - start_us runs from the end of the ramp to the last exit from the band, and is zero when the pad is already inside.
     - startup rows at both ramps, test_startup_pad_already_settled
   * - R6
     - H/(1 - H) from v(pad)/v(in) overstates the margins when Rsense and the sns capacitance add a pole.
     - serious
     - T = v(sns)/(v(in) - v(sns)) in the closed loop, Rsense 2 kOhm, sns well below 0.5 pF.
     - loop rows, which read the double injection at the input pairs' sense-side gates since F5; the loop bench prints the closed-loop formula's figures beside it
   * - R7
     - The end points of the gain error use different pairs, so the offset step between the pairs is gain error in a real part.
     - serious
     - No limit changes. A project row runs the swing bench with 30 mismatch samples at tt, ss_hot and ff_hot, printed and gating nothing.
     - gain_error_mismatch row (stretch, project's own), unmet and listed in signoff/pending
   * - R8
     - Junction areas default to zero, which removes the clamps and the drain capacitance.
     - moderate
     - Every MOS line carries ad, as, pd and ps from its width.
     - test_every_mos_has_junction_geometry, test_junction_areas_follow_width, esd rows
   * - R9
     - A source set for exactly 3 V at the pad fails esd_pad_rise at another corner.
     - moderate
     - Open-circuit level VDD + 4 V through 50 Ohm, based at VDD/2 (D2), ratios from the measured peaks.
     - esd_pad_rise row
   * - R10
     - One 100 um clamp at ss_cold reaches a ratio near 0.38.
     - moderate
     - Each clamp is eight instances.
     - esd_drain_ratio and esd_sense_ratio rows
   * - R11
     - Wake-up is run from one pad state only, and never after a short sleep.
     - moderate
     - The wake bench releases the pad from 0, VDD/2 and VDD at 0.25 and 0.75 of VDD, and wakes again after 1 us and 20 us of sleep.
     - wake_up row
   * - R12
     - The output branch carries 10 uA with the NMOS pair on and 15 uA with it off, so the quiescent current follows the input.
     - moderate
     - Half the NMOS tail is returned to each folding node (MP9 to MP11), so both summing branches carry the same current whichever pair conducts.
     - loop rows at 0.17 of VDD, quiescent_power row
   * - R13
     - Rprot reaches 357 Ohm at ss_hot, so drv sits near 126 mV for a 0.15 V pad.
     - moderate
     - Headroom is checked at all five corners. MPo carries the load with about 0.12 V across it in triode, and the loop removes the error (D1).
     - swing rows at five corners
   * - R14
     - The summing-mirror pole costs 8 to 14 degrees.
     - moderate
     - The pole is kept three times above the crossover and the phase-margin budget includes it.
     - phase_margin row
   * - R15
     - gain_error_pct printed signed fails its lone maximum.
     - moderate
     - Every figure held to a maximum is printed as a magnitude. The signed figure is printed under its own name for the mismatch row.
     - the rows themselves
   * - W1
     - The wake row passes a buffer that never wakes: the load pulls the pad to VDD/2 and holds it there, which looks like a final value.
     - serious
     - A wake case whose pad ends more than 10 mV from the input, or is still moving in the last 5% of its record, has not woken. Its figure is the whole record after enable (18 to 20 us, twice the limit), and the settled cases are timed at the last exit from the band.
     - planted fault startup_missing (the start-up injector left out: wake_us 20 us at four corners, 6.7 us at ff_hot where leakage starts the bias); test_wake_pad_not_at_input, test_wake_still_moving. The model comparison of each sleep and pad case waits for the model (signoff/pending).
   * - D1
     - At ff_hot the PMOS cascodes of the folded cascode sat 27 to 34 mV across against 0.21 to 0.24 V of saturation voltage, the PMOS pair left saturation at an input of 0.15 V, and 30 mismatch samples of the swing bench gave a 3-sigma gain error of -1.50%.
     - serious
     - MPo at 40/0.5 um idles with 0.48 V of gate drive at ff_hot (0.34 V before). The PMOS current unit is 64/2 um, the summing mirror 96/2 um, its cascodes 16/0.5 um, the NMOS unit 16/2 um, the cascode reference diode 3/4 um, the PMOS pair 80/1.4 um (more VSG at the same area), and the floating-source copy's NMOS 1/1 um, so na can sit lower. Every inner signal device keeps 50 mV above VDSAT at every corner and level, except the floating NMOS at VDD - 0.15 V and ss_cold (15 mV), where it drives MPo's gate toward ground. The output devices run in triode at the ends of the span by design. The DC loop gain at the ends stays below 60 dB (38 to 53 dB at the high end), which three attempts show out of reach in this topology (doc/attempts/loop_gain_ends.md). The gain error holds: 0.109% at ff_hot.
     - ``make headroom`` (doc/headroom.md); gain_error row at five corners; project rows loop_gain_low and loop_gain_high, unmet and listed; gain_error_mismatch at tt, ss_hot and ff_hot (stretch)
   * - D2
     - The ESD pulse source rested at 0 V, so the enabled buffer drove 5 mA into it before the pulse.
     - serious
     - The pulse is based at VDD/2, where the enabled pad rests, and its open-circuit level is VDD + 4 V. Each case's pad rise is printed (pad_rise_on_v, pad_rise_off_v): 3.12 V at the least, at ff_cold.
     - esd rows at five corners
   * - D3
     - While asleep nothing held cp, cn, pa or na, and a tester's 10 ns edge lifted cp 0.69 V above VDD at tt.
     - serious
     - lysbuf_input pulls cp, cp1 and pa to vdd and cn, cn1, na and the switch mirror's gate to vss while asleep. The cp and cn pulls are 30 and 12 um wide, L = 0.25, so a 2 ns edge moves neither more than 0.19 V beyond its rail. The offstate bench drives the pad with 2 ns edges, holds each level 40 us and reads the currents at its end.
     - off_current (1.04 uA at ff_hot) and off_pad_leak rows; project row sleep_edge_excursion (0.3 V at most, every corner)
   * - D4
     - The pad jumped about 0.74 V toward VDD on every wake-up, because the output stage turned on before the loop was in control.
     - moderate
     - The bias holds enb high until vbn runs (a weak pull-up against an NMOS on vbn, two inverters), so MPo's supply switch stays open and MNo's gate stays low while the reference starts. The jump is gone, and the wake-up at ss_cold is 2.96 us (3.24 us before). While the outputs are held off the 10 kOhm load pulls the released pad toward VDD/2, which the bench prints as the largest excursion beyond the pad's start and final values (wake_excursion_v, 0.46 V at tt in the case released from 0 V). The model must reproduce this.
     - wake_up row; wake_excursion_v printed by the wake bench; test_wake_excursion; model_wake_agreement row, whose model holds the pad open until its bias runs and wakes through every case of the wake bench
   * - D5
     - The start-up pull-up drew 2.2 uA at the fast corners for as long as the buffer ran.
     - moderate
     - Four 0.42/8 um devices in series, about 0.5 uA at ff_hot (one-off probe deck outside the project); the comment gives that figure.
     - quiescent_power row; wake_up and startup rows
   * - D6
     - The buffer loads the monitor node with about 1 pF and kicks it by 9 mV through 10 kOhm at each step.
     - moderate
     - No limit applies. The datasheet states the closed-loop input capacitance (input bench) and the kick at the in pin (settle bench's raw files).
     - doc/datasheet.md, section Input
   * - D7
     - A model fitted to a DC sweep misses the pair handover and the finite loop gain at 100 kHz, which set the distortion.
     - moderate
     - The model carries the handover (an offset step between the pairs) and the pairs' gm and the in pin's capacitance over the input level, read from the closed loop at 49 levels of the extracted macro, with a finite DC loop gain and a second pole from the loop broken by double injection. The distortion sweep records three transistor points beside the model's, and the model_thd_agreement row holds them within 2 dB.
     - thd row (stretch, model); model_thd_agreement row; ``make distortion`` (doc/distortion.md)
   * - E1
     - At tt, ss_hot and ff_hot the end points of the gain error use different pairs, and 4, 6 and 6 of 30 mismatch samples exceeded 0.2% (-0.59% at 3 sigma at ss_hot, extracted). The shared loads added different offsets at the two ends because the pairs' gm differed (gm/ID 17.2 against 21).
     - serious
     - The PMOS pair is 128/2 um (256 um2), the top sources and the adder are pfet_01v8 at L = 4 with a gate of their own, so the loads' share at the two ends differs by under 0.1 mV. The NMOS pair came back to 64/2 um (128 um2) once its tail was defined (F1). The pairs' own mismatch is the floor: -0.317% at 3 sigma at ss_hot on the extraction, 29 or 30 of 30 samples within 0.2% at each corner, after three recorded attempts (doc/attempts/gain_error_mismatch.md). The row stays printed as unmet, and the datasheet gives the fraction of samples within 0.2% at each corner.
     - gain_error_mismatch row (stretch, 30 samples at tt, ss_hot and ff_hot, extracted); datasheet section Mismatch
   * - E2
     - The offset row read -8.15 mV at 3 sigma of 30 samples at 0.83 of VDD, and the loads (lvt top sources and adder, summing mirror in weak inversion) set most of it.
     - moderate
     - A sensitivity run split the offset by device. The top sources and the adder are pfet_01v8 (half the lvt's threshold mismatch) at L = 4, the summing mirror 96/3 um, and the PMOS pair has 2.3 times its former gate area (the NMOS pair 1.1 times, for the wake-up). Every inner device keeps 50 mV of saturation margin (doc/headroom.md), except the floating NMOS at VDD - 0.15 V and ss_cold, as before.
     - offset row (30 samples at three levels, extracted: 5.59 mV at 3 sigma at worst); ``make offset_record`` (doc/offset.md, 200 samples with other seeds, extracted: 4.82 mV at worst)
   * - E3
     - The model applies the output limits at drv but takes them at the pad, so its swing is about twice the macro's.
     - serious
     - h_lo and h_hi are taken at drv at the ends of the DC sweep, where the model applies them (doc/failures/model_limits_at_the_pad.md). The model bench prints the model's swing ends beside the macro's, and they agree within 1 uV at every corner.
     - model_swing_ends row (model bench, every corner, within 10 mV); tests/test_model_bench.py
   * - E4
     - Most of the wake-up agreement is t_ready, which the model copies from a block run; after it the model and the macro differ by 22% at ss_cold.
     - serious
     - The model bench prints each wake case's time after t_ready for the model and the macro. The model's ready edge is as short as enb's, and the slew rate is taken per edge (doc/failures/model_ready_edge.md). The worst case after t_ready is 26.7 to 58.2% over the corners (ss_cold worst), because the macro's first stage runs through the bias start and its output stage comes up with a kick that the model lacks; four attempts are recorded and the row was judged again on the current circuit and model (doc/attempts/model_wake_after_ready.md). It is pending as out of reach, and the whole wake-up agrees within 11.2%.
     - model_wake_after_ready row (model bench, every corner); model_wake_agreement row
   * - E5
     - The model bench's functions have almost no tests, and the broken-netlist test passes without ngspice when the compiled model is missing.
     - serious
     - tests/test_model_bench.py tests wake_times, wake_errors, loop_of, thd_of and the fit on synthetic raw files: known exponentials with a doubled time constant and a swapped edge, unequal errors in both orders, a case that never wakes, nine cases instead of ten, a known two-pole loop, a known two-tone and a known response for the fit, with one it cannot trim. The broken-netlist test builds the model first and asserts ngspice's own message. Each test was checked against a deliberate breakage of its function in a scratch copy.
     - tests/test_model_bench.py; test_model_bench_fails_on_a_broken_netlist in tests/test_model.py
   * - E6
     - miller_cut is caught through model_crossover, which the fit trims to the macro's crossover, and the fit has no convergence check.
     - moderate
     - A short command bench, model_loop, takes the loop's parameters, fits fc and runs the model's own loop. The model's phase margin is not a trim target, and the model_phase_margin row holds it to the specification's 55 deg. miller_cut now names that row, and the fault reruns model_loop alone. The fit prints what it leaves between model and macro and fails above 1%.
     - miller_cut fault in CI (model_phase_margin, 34.4 deg at ff_hot with the fault in the fault run of `signoff run signoff/lysbuf.toml` at d294cc2); tests/test_model_bench.py (the fit)
   * - E7
     - The model counts the finite-gain error twice at the span ends and takes one slew rate for both edges.
     - moderate
     - vos_p and vos_n are the offsets with the finite-gain error that the model's own a0 adds taken out, so the model's pad less in at 0.17 and 0.83 of VDD equals the macro's; the model bench prints both. sr_rise and sr_fall are fitted to their own edges, and the a0 comment says it is the first stage's gain from error to drive.
     - model bench (model_offset_low_mv, model_offset_high_mv and their comparison lines, every corner); tests/test_model_bench.py (the fit of both edges)
   * - E8
     - No antenna check, and no LEF or Verilog view for the integrator.
     - moderate
     - ``make layout`` writes a LEF abstract with Magic (build/lef/lysbuf.lef), and signoff/lysbuf_drawn.toml checks it. circuit/lysbuf.v is the Verilog stub. The datasheet's pin table gives each pin's layer, position, and the gate area on in (288 um2) and en (9.5 um2), which the integrator's antenna check needs. Antennas themselves are not checked.
     - lef check of signoff/lysbuf_drawn.toml; tests/test_views.py; tests/test_datasheet.py (pin table, gate area)
   * - E9
     - Several datasheet figures name no run, the From column is a fixed label, and loop.png runs to 10 GHz.
     - moderate
     - datasheet/build.py fills the text's figures from the sign-off run (the wake excursion from the wake bench, the input kick from the settle bench's records) and names the run and its netlist. The From column comes from the run's netlist, and loop.png stops at 100 MHz. The crossover's swing is no longer quoted, and the stale texts are gone.
     - ``make datasheet``; tests/test_datasheet.py; tests/test_plots.py
   * - E10
     - The loop rows read the closed-loop formula, which differs from the double injection by up to 4.5 dB and 16 deg below 30 MHz.
     - moderate
     - The rows keep the closed-loop formula, which the specification's locked rows read. ``make tian`` now runs at four corners and three levels, and a change that moves the crossover is checked with it: a cut of Ccn to four pieces passed the loop rows with 12.9 dB but left 9.95 dB by double injection, and was undone (doc/failures/gain_margin_double_injection.md). As built, the double injection gives at least 62.4 deg and 11.7 dB (schematic).
     - superseded by F5: the loop bench itself reads the double injection, and ``make tian`` is gone
   * - F1
     - The NMOS pair had been shrunk to 32 um2 to hide a floating tail: below the handover nothing defined tailn, so after a fall of sns it was stranded and discharged into the in pin. The gain error with mismatch reached -0.40% at 3 sigma at ss_hot.
     - serious
     - A floor source (about 0.5 uA from vbp) feeds the switch mirror's diode, so tailn and the adder carry it at every level. tailn is pulled to vdd while asleep; the plan's pull to vss crowbarred 230.6 uA at ff_hot through the pair (note on the NMOS tail pulled to vss). The NMOS pair is 64/2 um (128 um2) again. Extracted: wake-up 3.29 us at ss_cold, powered-down current 1.05 uA at ff_hot, gain error with mismatch -0.317% at ss_hot (29 of 30 samples within 0.2%), unmet after three new attempts, each of which costs the specification's margins.
     - wake_up and off_current rows; gain_error_mismatch row (stretch), doc/attempts/gain_error_mismatch_1.md to _3.md; note on the wake-up after the matching redesign
   * - F2
     - No run showed what sets the distortion, and the fixes tried were local.
     - serious
     - ``make distortion`` runs the extracted macro with a direct drive, at 0.4 Vpp about several levels and with the load returned to the sine's centre, and prints the pin's own distortion beside the pad's error. The pad follows the sum of the loop's error and the drop that the in pin's current makes across the 10 kOhm source; the pin's capacitance rises above the handover. The NMOS pair was then set at 0.8 of the switch current, so that the loop gain's rise above the handover cancelled the pin's, which met thd_transistor at -60.81 dBc at tt through 10 kOhm. That cancellation is gone with G2, which removes the pin's step at its cause.
     - superseded by G2
   * - F3
     - Ground ripple reached the pad at 29 to 31 dB, and the datasheet gave only the vdd figure.
     - serious
     - The psrr bench also ripples the macro's vss with the input and the load on a quiet ground and prints ground_rejection_db. Both rails share what the loop gain at 100 kHz gives, and the true phase margin leaves no room for more, so the split stays where psrr_corners holds (41.5 dB at ss_cold). Ground rejection is 27.7 to 33.4 dB, unmet, and the datasheet gives both figures at every corner.
     - ground_rejection row (stretch, every corner, listed in signoff/pending); psrr_corners row; the datasheet's rejection table
   * - F4
     - The model is compared with the macro almost only where it was fitted.
     - serious
     - The fit reads the bias block run, the loop at VDD/2 broken by double injection, a profile run at 49 input levels, the large step and the DC sweep's ends and offsets at 0.17 and 0.83 of VDD. Five project rows compare the model with the extracted macro elsewhere, at every corner: pad minus in at 0.3 and 0.7 of VDD and at the handover's middle (0.068 mV at worst), the end-point gain error (0.024 points of %), the crossover (3.6%) and phase margin (3.4 deg) at 0.17 and 0.83 of VDD against the macro's broken loop, and the settle bench's step on each edge (12.0%). A sixth holds THD at three points at tt within 2 dB (1.5 dB). The model's equations now hold the pairs' gm and the in pin's capacitance over the input level, so its THD follows the macro's (-62.31 dBc against -60.81 dBc) and the thd row is met on the model. model_crossover, which relayed a trimmed figure, is gone; the crossover row reads the macro's own. The datasheet has a table of model against macro at every compared condition and says what the model leaves out.
     - model_offset_agreement, model_gain_error_agreement, model_loop_agreement, model_margin_agreement, model_settle_agreement and model_thd_agreement rows; thd row (model); crossover row; tests/test_model_bench.py and tests/test_model.py (each measurement broken once: a swapped level, a wrong edge, a factor of 2, a garbled or missing record); notes model_pin_capacitance and model_loop_on_the_formula
   * - F5
     - The stability rows read the closed-loop formula, which overstates the margins.
     - serious
     - The loop bench is a command bench that splits the input pairs' sense-side gates from sns on a copy of the netlist that signoff gives it and breaks the loop there by double injection; it fails if it moves no gate. Extracted: 60.7 deg at ff_hot (0.17 of VDD) and 11.8 dB at ff_hot (0.83 of VDD), both met. The DC loop gain is read at 10 Hz, which meets loop_gain_low at every corner.
     - phase_margin, gain_margin, loop_gain_low and loop_gain_high rows; tests/test_loop.py
   * - F6
     - The two sides of the output stage were released on different edges, so the pad kicked by about 0.1 V at wake-up.
     - moderate
     - Each stage is released by one edge: both sides of the folded cascode as en rises, both output gates and MPo's supply switch on the ready edge. The wake bench prints release_kick_mv: 21.7 to 71.0 mV over the corners, from 77.7 to 149.9 mV. The rest is the floating class-AB pair's turn-on, faster than the loop; it stays unmet.
     - release_kick row (stretch, listed in signoff/pending); wake_up row; tests/test_benches.py (release kick); note on the pad kick when the output stage is released
   * - F7
     - At tt and ss, 1.98 V and -40 C, the detector's pull-up beat xmrn and the buffer never woke.
     - serious
     - xmrn sinks twice a matched reference copy, and the copy is cut once rdy rises.
     - cold_high_supply rows, wake_up_mismatch, supply_move_error, doc/ready.md
   * - F8
     - Figures in the attempts and failure records came from scripts outside the project and a hand-edited deck.
     - moderate
     - Every figure in doc/attempts/ and doc/failures/ names the command and commit that give it, was rerun, or says plainly that it cannot be rerun. model_wake_after_ready was judged again on the current circuit and model from the model bench's own per-case lines (`signoff run signoff/lysbuf.toml`): 58.2% at ss_cold, still out of reach.
     - the records themselves; model_wake_after_ready row (listed in signoff/pending)
   * - G1
     - The margins were worst in the handover, where no row read them: at ff_hot and 0.40 of VDD the loop broken at the pairs' gates gave 56.5 deg and 11.77 dB on the extraction, against 60.7 deg and 11.8 dB at the levels that the rows read.
     - serious
     - The locked phase_margin and gain_margin rows, and the crossover row, read 0.17, 0.30, 0.34, 0.38, 0.42, 0.46, 0.50 and 0.83 of VDD, and two project rows hold the plan's 65 deg and 12 dB there. A command bench (lysbuf_meas/handover.py) reads the loop on probed copies that hold the current switch, the adder's node addp, the switch mirror's node swd, the summing mirror's node na, the top sources and each pair in turn. The summing mirror's node na is the largest lag at every level (+5.3 to +9.2 deg when buffered, extracted), and the adder and the switch add about 2 deg each in the handover. With the PMOS pair's wells off the tail (G2) the sign-off run gives 57.8 deg and 12.08 dB at worst (ff_hot, 0.38 of VDD), so the gain margin budget is met. The phase margin budget is unmet after four recorded attempts: the mirror's area is what the offset needs, the adder's what the gain error with mismatch needs, and the Miller capacitance is bounded by the settling and by the model's distortion agreement.
     - phase_margin, gain_margin and crossover rows at eight levels and five corners; phase_margin_budget (stretch, out of reach, listed in signoff/pending) and gain_margin_budget (stretch, met); ``make handover`` (doc/handover.md); doc/attempts/phase_margin_budget.md and _1 to _4; tests/test_handover.py, tests/test_handover_report.py
   * - G2
     - The distortion row was met by a cancellation with the bench's 10 kOhm source: driven directly the pad gave -56.9 dBc at tt, and the NMOS pair's current ratio had been tuned to cancel the in pin's capacitance step against the loop's error.
     - serious
     - The distortion deck drives the in pin directly and through 10 kOhm, and thd_transistor reads the worse. The PMOS pair's wells sit on wellp, which a replica of the current switch sets, so the pin's capacitance no longer steps at the handover (-75.0 dBc of the pin's own distortion behind 10 kOhm). The switch mirror's ratio is 0.75, the flattest crossover over the eight stability levels. The sign-off run gives -61.75 dBc at tt, the worse of the two sources (extracted), met; ``make distortion`` gives -55.4 and -56.9 dBc at ss_hot and ss_cold, below the plan's aim there. The datasheet gives the in pin's capacitance against the input level at every corner.
     - thd_transistor row; ``make distortion`` (doc/distortion.md, both sources at four corners); doc/attempts/thd_transistor.md; tests/test_benches.py, tests/test_distortion.py, tests/test_datasheet.py, tests/test_plots.py
   * - G3
     - The NMOS pair's tail was pulled to vdd while asleep and came down only through the floor current once the bias ran: at ss_hot it was still at 1.36 V at the ready edge and reached its level when the pad settled.
     - serious
     - The pull is replaced by weak holds, four 0.42/8 um devices in series on each tail, which the pairs carry from the folding nodes' pulls from sleep until the ready edge, so both tails sit near their running levels. At ss_hot tailn is at 0.418 V at the ready edge and within 50 mV of its level 1.71 us after en (``make wake_record``, extracted). The holds cost about 2 uA while asleep: the powered-down current is 3.44 uA at ff_hot, against the specification's 5 uA and the plan's 2.5 uA. model_wake_after_ready was judged again from the sign-off run (27.8 to 41.8%) and stays out of reach, because the output pair's switch-in at the ready edge has no state in the model.
     - wake_up and off_current rows; ``make wake_record`` (doc/wake.md, tailn beside the pad at ss_hot); model_wake_after_ready (listed in signoff/pending), doc/attempts/model_wake_after_ready.md; note on the NMOS tail stranded at vdd; tests/test_wake_record.py
   * - G4
     - The release kick's record named the floating pair's turn-on; the cause was xmpd holding vabn until the ready edge while the PMOS stack ran from en, so the floating PMOS dragged gp toward MPo's threshold before the release.
     - moderate
     - Both class-AB stacks and the floating current source run from en (xmpd on enbi). The output pair's gates have nets of their own, held off until the ready edge and switched onto the stacks there, so gp and gn stay at the rails with no current between their pulls. The kick left is the output pair's switch-in from off, which turns MPo on ahead of MNo: 12.7 to 66.9 mV over the corners (sign-off run, extracted), worst with in at 0.25 of VDD. Out of reach after three recorded attempts.
     - release_kick row (stretch, out of reach, listed in signoff/pending); doc/attempts/release_kick_1.md to _3.md; note on the pad kick when the output stage is released; tests/test_benches.py and tests/test_measure.py (release kick)
   * - G5
     - At the bias start the PMOS pair's tail rose and coupled into the in pin through the pairs' gate capacitance: +27 mV through 10 kOhm at ss_hot.
     - moderate
     - The wake bench prints wake_input_kick_mv, the in pin's largest departure from its source after en rises, held by a project row at 5 mV (stretch), and the datasheet states it. The tails start from their holds near the running level, and the PMOS pair's wells no longer sit on the tail (G2): 11.5 to 30.2 mV over the corners (sign-off run, extracted), from 28 to 57 mV with the wells on the tail. Unmet. The rest comes as the bias currents rise and at the ready edge, through about 1 pF of gate.
     - wake_input_kick row (stretch, listed in signoff/pending); tests/test_benches.py and tests/test_measure.py (input kick); doc/datasheet.md, section Power-down
   * - G6
     - The release-kick record cited a trial in a scratch copy outside the project, and ground_rejection and release_kick stood unmet without three recorded attempts.
     - moderate
     - Every design attempt is a patch on a named commit that bench/attempt.sh (``make attempt``) applies to a copy and reruns. ground_rejection has three recorded attempts and the analysis of what sets it (each rail's share of the Miller capacitance times f over the crossover, the shares adding up to one), and release_kick three; both are out of reach. The release-kick note cites only runs that can be rerun.
     - doc/attempts/ground_rejection.md and _1 to _3, doc/attempts/release_kick_1.md to _3, bench/attempt.sh; ground_rejection and release_kick rows (stretch, listed in signoff/pending)
