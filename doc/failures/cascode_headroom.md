# PMOS cascodes in triode, first stage gain of 20 to 40 dB

The first corners run missed the gain error at ss_hot (1.06%) and ff_hot (1.27%), and the high swing at ff_hot (0.151 V), from `signoff sim signoff/lysbuf.toml swing --corner ss_hot,ff_hot` at 3418fd5 (schematic). A probe deck of the stage gains showed a first stage of only 40 dB at tt and about 20 dB at ff_hot, with the folding node cp swinging almost as far as gp. The PMOS cascodes sat in triode, for two reasons:

- vbpc came from a narrow diode in strong inversion and lay about 1.3 V below vdd, so the top sources had almost no drain voltage once it was raised, and the cascodes none once it was lowered;
- MPo (lvt) idles with only 0.3 to 0.5 V between its gate and vdd at the fast corners, and the top source and cascode must fit in that.

Fix: the PMOS current unit runs at lower overdrive (32/4 um, a saturation voltage of 0.2 V in the pmos_unit row of `make sizes` at 1dc0570), the cascodes are wide and in weak inversion (48/0.5 um), and vbpc comes from a quarter-unit diode, which leaves the top sources about 0.25 V. MPo was widened to 100 um so it carries 200 uA with 0.1 V across it at ss_hot, where it had been in triode at the top of the swing. After the change the swing bench gives a gain error of 0.013% at tt and 0.19% at ff_hot (`signoff sim signoff/lysbuf.toml swing --corner tt,ff_hot` at 7994c2d, schematic). ff_hot remains the corner with the least margin.

The stage gains and the other operating points in this note (vbpc, MPo's gate drive, the top sources' drain voltage, MPo's current and voltage at ss_hot) came from runs outside the project, such as that probe deck, and cannot be rerun.
