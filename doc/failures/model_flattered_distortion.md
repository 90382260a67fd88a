# Model 13 dB too clean at 100 kHz

The first model gave -71.1 dBc for 1 Vpp at 100 kHz at tt, and the extracted macro -57.9 dBc (`make distortion`). The macro's own distortion was split by looking at its spectrum: the in pin carried only 0.22 mV of second harmonic through the 10 kOhm source, while the pad's error against the input held 0.3 to 0.4 mV at each of the second to fourth harmonics. At 100 kHz that error is the 18 mV that the finite loop gain leaves, and AC runs of the loop at 16 input levels showed the crossover moving from 2.56 MHz below the handover to 2.94 MHz where both pairs conduct (0.8 V) and 2.8 MHz above. The model had held its transconductance constant except for a 2.5% dip taken at one level, so it missed that modulation.

Fix: the model bench runs the loop at 17 input levels and fits the crossover's shape over the level (g_lo, g_hi and a bump about v_sw of width w_sw). The model then gives -58.0 dBc at the same point, 0.1 dB from the macro. The thd stretch row is missed on the model as on the transistors.
