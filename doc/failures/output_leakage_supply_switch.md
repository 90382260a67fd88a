# lvt MPo leaks through the pad while asleep

With its gate pulled to vdd, a pfet_01v8_lvt at L = 0.5 um still conducts about 63 nA/um at ff_hot (0.57 uA/um at L = 0.35). A 100 um MPo would then carry several microamps from vdd into a pad held at 0.15 V, against the 1 uA pad-leakage row and the 5 uA powered-down row. These leakage currents, like the switch's 0.012 nA/um below, came from runs outside the project (for MPo, an operating-point sweep of 10 um devices at ff_hot with 1.83 V across them) and cannot be rerun.

Fix: a pfet_01v8 supply switch (200/0.25 um, 0.012 nA/um off) sits between vdd and the source of MPo and opens while asleep. It drops about 10 mV at 200 uA when on (hand estimate). Measured by `signoff sim signoff/lysbuf.toml offstate --corner ff_hot` at 1dc0570 (schematic): 0.007 uA at the pad.
