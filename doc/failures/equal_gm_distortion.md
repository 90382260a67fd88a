# Second harmonic from equal pair gm

With both input pairs sized to one gm/ID (PMOS 128/2, NMOS 20/4), the pad's distortion at 1 Vpp and 100 kHz rose to -53.3 dBc at tt (`signoff sim signoff/lysbuf.toml thd_transistor --schematic --corner tt` at 85e92f6), almost all of it second harmonic (-55.6 dBc). The crossover, from the loop bench at seven levels (`signoff sim signoff/lysbuf.toml loop --schematic --corner tt --at level=0.2,0.3,0.4,0.5,0.6,0.7,0.8` at 85e92f6), peaked at 3.27 MHz at 0.4 of VDD, where both pairs carry part of the tail and each runs at a higher gm/ID than with the whole tail, and fell to 2.63 to 2.67 MHz above it. The peak lies below the middle of the 0.4 to 1.4 V swing, so the loop error has an even part.

Fix: the NMOS pair is 32/4 (W/L 8), which gives it a gm/ID about 13% above the PMOS pair's and balances the loop gain on both sides of the handover. The second harmonic falls to -73 dBc and the total to -59.0 dBc (the same thd_transistor command at 19fd1ea, which has this pair and five Ccn pieces). The shared loads then add about 0.05 mV more offset at one end than at the other, small against the pairs' own 1.2 mV.

The second-harmonic figures, the 13% and the two offsets came from work outside the project and cannot be rerun. The thd post of that time prints only the total.
