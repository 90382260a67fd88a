# Sleep edge excursion on cn after the Miller split

Moving most of the Miller capacitance to cn (one 0.83 pF piece on cp, five on cn) brought the supply rejection to 42 dB at ss_cold, but the worst excursion of the sleeping nodes under 2 ns pad edges rose from 0.19 V to 0.25 V at ff_hot against the 0.3 V row (`signoff sim signoff/lysbuf.toml offstate --schematic`). The cn pull-down in lysbuf_input had been sized, at 12 um, for the edge current of 2.5 pF, and Ccn is now 4.1 pF.

Fix: the cn pull-down is widened to 20 um in proportion to Ccn. On a copy of the project with that change, the same command gives 0.16 V at ff_hot, below the figure before the split.
