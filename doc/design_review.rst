Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and worked by hand calculation from the requirements and the plan. The table keeps each finding, the fix that went into the plan or the circuit, and the test or run that covers it now. A second review of the plan added the case W1. Figures named here are schematic figures from ``signoff run signoff/lysbuf.toml`` unless the row says otherwise.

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
     - loop rows; the Tian-probe run is not built yet and stands in signoff/pending (tian_probe)
   * - R7
     - The end points of the gain error use different pairs, so the offset step between the pairs is gain error in a real part.
     - serious
     - No limit changes. A project row runs the swing bench with 30 mismatch samples at tt, printed and gating nothing.
     - gain_error_mismatch row (stretch, project's own)
   * - R8
     - Junction areas default to zero, which removes the clamps and the drain capacitance.
     - moderate
     - Every MOS line carries ad, as, pd and ps from its width.
     - test_every_mos_has_junction_geometry, test_junction_areas_follow_width, esd rows
   * - R9
     - A source set for exactly 3 V at the pad fails esd_pad_rise at another corner.
     - moderate
     - Open-circuit level VDD + 3.6 V through 50 Ohm, ratios from the measured peaks.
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
     - Headroom is checked at all five corners. MPo was widened until it carries 200 uA with 0.1 V across it at ss_hot.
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
