# End-point gain error with mismatch

The project row gain_error_mismatch holds the end-point gain error from 0.15 V to VDD - 0.15 V within 0.2% at 3 sigma of 30 mismatch samples at tt, ss_hot and ff_hot. The end points use different input pairs, so the difference of the two pairs' offsets is gain error: 0.2% of the 1.32 V span at 1.62 V is 2.6 mV, and the 3-sigma bound, with a mean of about -0.05%, needs a step of about 0.8 mV sigma.

Every figure below is schematic, from `signoff sim signoff/lysbuf.toml swing --schematic --samples 30` at the three corners (the row's own seeds), with the fraction of samples within 0.2% counted from the runs' logs. Offset is the offset row's 3-sigma figure at 0.17 of VDD from the same command with the offset bench, and gain margin the loop bench's worst over five corners and three levels.

## What sets the step

A linear sensitivity run (each device's threshold moved by 1 mV in an operating point at tt, times the device's own sigma of VGS from 80 mismatch draws at its current) splits the step into:

- the two pairs' own mismatch, about 1.0 mV sigma for the PMOS pair (128/2 um) and 1.3 mV for the NMOS pair (16/2 um);
- the adder xmp10/xmp11, which carries current only while the NMOS pair runs (0.67 mV in the first design);
- the summing mirror, whose share differs between the ends because it carries the PMOS pair's current at the low end only (0.3 to 0.5 mV);
- the top sources, common to both ends once both pairs have about the same gm (under 0.1 mV).

The pairs' own mismatch is the floor. Halving it needs four times the gate area, which the gain margin does not allow (attempt 3).

## Attempts

| Attempt | Change | 3 sigma at tt / ss_hot / ff_hot (%) | Within 0.2% (of 30) | Offset, 3 sigma | Gain margin |
|---|---|---|---|---|---|
| before | pairs 80/1.4 and 14/2, lvt top sources and adder | -0.59 at ss_hot (extracted) | 26 / 24 / 24 | 8.15 mV (extracted) | 15.5 dB (extracted) |
| 1 | pairs 128/2 and 20/4 at one gm/ID, pfet_01v8 top sources with a gate of their own, pfet_01v8 adder | -0.37 / -0.43 / -0.37 | 27 / 26 / 27 | 5.65 mV | 14.5 dB |
| 2 | as 1, pairs 180/2.8 and 28/5.6 (twice the area) | -0.30 / -0.35 / -0.30 | 29 / 28 / 30 | 5.27 mV | not run |
| 3 | as 2, adder xmp10/xmp11 96/4 and its diode 192/4 | -0.27 / -0.32 / -0.28 | 30 / 29 / 30 | 5.27 mV | 11.8 dB |
| kept | attempt 1's PMOS pair, attempt 3's adder, top sources 128/4, NMOS pair 16/2 | -0.39 / -0.46 / -0.38 | 28 / 23 / 27 | 4.96 mV | 14.9 dB |

Attempt 3 comes closest, but the larger PMOS pair loads cn and the gain margin at ff_hot falls to 11.8 dB on the schematic, too close to the 10 dB row for the extracted macro.

The design went on with attempt 1's PMOS pair, attempt 3's adder, top sources at L = 4 and an NMOS pair of 32/4 um (128 um2, W/L 8 for distortion): -0.32 / -0.38 / -0.32% on the schematic, and -0.216% at ss_hot on the extracted macro in a sign-off run (`signoff run signoff/lysbuf.toml`, one sample of 30 outside 0.2%). The extraction draws every unit finger as its own instance with its own mismatch, which the schematic's single devices do not. That NMOS pair made the wake-up after a long sleep slower than the model by up to 53% at ff_cold (doc/failures/wake_after_matching_redesign.md), and 50 um2 still left 29% at ff_hot on the extracted macro, so the NMOS pair is now 16/2 um (32 um2): -0.39 / -0.46 / -0.38% at 3 sigma and 28 / 23 / 27 samples of 30 within 0.2% on the schematic, offset 4.96 mV. The row stays printed as unmet (stretch) with the extracted figure from the last sign-off run, and the datasheet gives the fraction within 0.2% at each corner.
