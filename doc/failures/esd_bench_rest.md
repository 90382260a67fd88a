# ESD bench started from a short circuit

The pulse source of the esd bench rested at 0 V behind 50 Ohm for the whole run. Before the pulse the enabled buffer drove about 5 mA into it, with MPo fully on and the loop saturated, so the enabled case did not start from a realistic state. From a rest at the pad's own level the VDD + 3.6 V source lifted the pad only 2.81 V at ff_cold. The bench of that time prints no current, and the 2.81 V came from a version of the bench that was never committed, so both figures came from runs outside the project and cannot be rerun.

Fix: the pulse is based at VDD/2, where the enabled pad rests, and its open-circuit level is VDD + 4 V. The bench prints the pad rise of each case, and the least is 3.12 V at ff_cold (`signoff sim signoff/lysbuf.toml esd --corner ff_cold --schematic` at c92ac10).
