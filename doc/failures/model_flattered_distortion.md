# Model 13 dB too clean at 100 kHz

The first model gave -71.1 dBc for 1 Vpp at 100 kHz at tt (`signoff sim signoff/lysbuf.toml thd --corner tt` at 52eedfd), and the extracted macro -57.9 dBc (`make distortion` at a83b3a6, in the record Distortion). The macro's own distortion was split by looking at its spectrum: the in pin carried only 0.22 mV of second harmonic through the 10 kOhm source, while the pad's error against the input held 0.3 to 0.4 mV at each of the second to fourth harmonics. The benches of that time print only the total THD, so these spectrum figures came from a run outside the project and cannot be rerun. At 100 kHz that error is the 18 mV that the finite loop gain leaves (by hand), and the loop bench at 17 input levels (`signoff sim signoff/lysbuf.toml loop --corner tt --at level=0.1,0.15,0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.85,0.9` at 52eedfd, extracted) shows the crossover moving from 2.55 MHz below the handover to 2.93 MHz where both pairs conduct (0.81 V) and 2.73 to 2.81 MHz above. The model had held its transconductance constant except for a 2.5% dip taken at one level (gm_dip in the parameters that the thd run above prints), so it missed that modulation.

Fix: the model bench runs the loop at 17 input levels and fits the crossover's shape over the level (g_lo, g_hi and a bump about v_sw of width w_sw). The model then gives -58.0 dBc at the same point, 0.1 dB from the macro (`make distortion` at a83b3a6). The thd stretch row is missed on the model as on the transistors.
