# Sleeping tail leakage copied by the switch mirror

After the power-down pulls were added to lysbuf_input, the offstate bench read 1.75 uA at ff_hot (schematic), three times the first cut's figure. A probe of every device's current while asleep (one-off deck outside the project) showed the wide lvt tail xmpt leaking about 0.2 uA with its gate at vdd. The current switch, held on by vsw at ground, passed it into the switch mirror's diode, and xmn4 and xmn9 copied it into both pairs and the R12 adder, where the new pulls returned it to the rails. The enable inverters' pfet_01v8 at L = 0.15 added another 0.2 uA each.

Fix: the switch mirror's gate swd is pulled to vss while asleep, and the inverters' PMOS are L = 0.25. The offstate bench now reads 1.04 uA at ff_hot (`signoff sim signoff/lysbuf.toml offstate --corner ff_hot`, schematic, and the same on the extracted macro).
