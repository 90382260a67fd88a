# Sleeping tail leakage copied by the switch mirror

After the power-down pulls were added to lysbuf_input, the offstate bench read 1.75 uA at ff_hot (schematic), more than three times the 0.52 uA that `signoff sim signoff/lysbuf.toml offstate --corner ff_hot` gives at 1dc0570. A probe of every device's current while asleep showed the wide lvt tail xmpt leaking about 0.2 uA with its gate at vdd. The current switch, held on by vsw at ground, passed it into the switch mirror's diode, and xmn4 and xmn9 copied it into both pairs and the R12 adder, where the new pulls returned it to the rails. The enable inverters' pfet_01v8 at L = 0.15 added another 0.2 uA each. The 1.75 uA came from a working copy of the circuit that was never committed, and the currents from a one-off deck outside the project, so none of them can be rerun.

Fix: the switch mirror's gate swd is pulled to vss while asleep, and the inverters' PMOS are L = 0.25. The offstate bench now reads 1.04 uA at ff_hot (the same command at c92ac10, with `--schematic` and on the extracted macro).
