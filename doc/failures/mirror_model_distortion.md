# A faster summing mirror that the model's distortion does not follow

Commit 07d8c18 put the summing mirror at 200 um2 (80/2.5 um, the same W/L) and a sixth Miller piece on cn, for the phase margin through the handover. Every row that the loop, settle, psrr, offstate, offset, swing, wake, startup, power, esd, model and model_loop benches read held, and the gain margin budget was met at every level. The model's distortion did not hold: `signoff sim signoff/lysbuf.toml thd --corner tt -j 2` gives the macro -60.73 dBc at 1 Vpp and 100 kHz and the model -63.65 dBc, so model_thd_agreement is 2.92 dB against its 2 dB (extracted macro; on the circuit as it is, -60.81 and -62.31 dBc, 1.50 dB).

The model's distortion follows the pairs' gm and the in pin's capacitance over the level and the loop's error at 100 kHz. It moves by 1.3 dB where the macro moves by 0.1 dB, so what sets the macro's distortion there is a part of the loop that the model does not hold. We took the change back in 2dea7dc and recorded it as doc/attempts/phase_margin_budget_1.md, whose runner reproduces the figures. A change to the summing mirror needs the model's distortion checked beside the macro's.
