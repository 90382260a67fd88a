# Sleep edge excursion on cn after the Miller split

Moving most of the Miller capacitance to cn (one 0.83 pF piece on cp, five on cn) brought the supply rejection to 41.7 dB at ss_cold (`signoff sim signoff/lysbuf.toml psrr --schematic --corner ss_cold` at 85e92f6). The worst excursion of the sleeping nodes under 2 ns pad edges had been 0.19 V at ff_hot before the split (`signoff sim signoff/lysbuf.toml offstate --schematic --corner ff_hot` at 52eedfd), against the 0.3 V row. With the split and the old pull-down it rose to 0.25 V, a figure from a working copy of the circuit that was never committed, which cannot be rerun. The cn pull-down in lysbuf_input had been sized, at 12 um, for the edge current of 2.5 pF, and Ccn is now 4.1 pF.

Fix: the cn pull-down is widened to 20 um in proportion to Ccn. The same offstate command at 85e92f6, which has the split and the wider pull-down, gives 0.16 V at ff_hot, below the figure before the split.
