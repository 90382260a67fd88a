# PMOS stack squeezed under MPo at ff_hot

At ff_hot the lvt MPo (100/0.5 um) idled with only 0.34 V between gate and supply. The PMOS top source of the folded cascode took 0.29 to 0.32 V of that, and the cascodes were left with about 30 mV in triode. At an input of 0.15 V the PMOS pair also left saturation, because cn sat 0.36 V above ground under a summing mirror that needed 0.25 V. The nominal gain error passed, but 30 mismatch samples gave -1.50% at 3 sigma (`signoff sim signoff/lysbuf.toml swing --corner ff_hot --samples 30` at 285ad19, schematic).

Fix: MPo is 40/0.5 um and idles with 0.48 V of gate drive at ff_hot. The PMOS current unit went from 32/4 to 64/2 um, which halves its saturation voltage at the same area. The summing mirror is 96/2 um and its cascodes 16/0.5 um, and a wider cascode reference diode (3/4 um) sets cn about 0.1 to 0.2 V above ground. The PMOS pair is 80/1.4 um, which raises its VSG by about 30 mV at the same gate area. `make headroom` records the margins (Saturation margins).

The operating points in this note, before and after the fix, came from runs outside the project and cannot be rerun. The project had no headroom bench before the fix, and the one added with it prints margins, not gate or node voltages.
