# MIM generator clamps the capacitor to 30 um

The schematic asked for Ccp and Ccn of cap_mim_m3_1 at 35 x 35 um. Magic's device generator drew 30 x 30 um without a warning, under a cache name that still said 35. LVS would then have compared a smaller capacitor, and the simulated one would not have been the drawn one. This was seen while the output stage was first drawn, before its layout was committed, so it cannot be rerun from the project.

Fix: each capacitor is two 24.75 x 24.75 um pieces (m = 2 in the schematic, 1225 um2 against 1225 um2 before), drawn as two equal blocks side by side.
