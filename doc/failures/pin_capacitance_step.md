# In pin capacitance step at the handover

The PMOS pair sat in a well of its own on the tail node tailp. While the pair conducts, tailp follows the input, so the gate-to-body and gate-to-source capacitance is bootstrapped and hardly loads the in pin. Above the handover the current switch holds tailp at vsw plus its own VSG, and the idle pair's gate capacitance (about 0.5 pF a device in depletion) loads the pin in full. The extracted pin capacitance at tt rose from 0.35 pF at 0.3 of VDD to 0.74 pF at 0.5 and 0.88 pF at 0.83 (`signoff sim signoff/lysbuf.toml input --corner tt --at level=0.17,0.3,0.5,0.83` at 92a8bc0).

Behind a 10 kOhm source that step alone gave -59.8 dBc at 1 Vpp and 100 kHz. The thd_transistor row read only that source and was met at -60.81 dBc, because the step partly cancelled the loop's own error, which was -56.91 dBc with the pin driven directly (`signoff sim signoff/lysbuf.toml thd_transistor --corner tt --at rsource=0,10k` at 92a8bc0, extracted). The NMOS pair's current ratio had been tuned to that cancellation, so the row described the bench's source and not the buffer.

Fix: the PMOS pair's wells are taken off the tail, first to vdd (83bb6dc) and then, because that let supply ripple into the pin (note on supply ripple through the wells), to wellp, a level that a replica of the current switch sets (13765ec). The gate-to-body capacitance is then never bootstrapped, so it does not change when the switch takes the tail. The pin capacitance is 0.78, 0.77, 0.76 and 0.85 pF at 0.17, 0.3, 0.5 and 0.83 of VDD at tt (`signoff sim signoff/lysbuf.toml input --corner tt --at level=0.17,0.3,0.5,0.83 -j 2` at 13765ec, extracted), larger at the low end but nearly flat. The pin's own distortion through 10 kOhm falls to -75.0 dBc, and the row now reads the worse of both sources: -61.76 dBc driven directly and -63.59 dBc through 10 kOhm at tt (`signoff sim signoff/lysbuf.toml thd_transistor --corner tt` at 13765ec, extracted).

With the wells above the tail, tailp sits higher above cn at the low end. At 0.15 V and ff_hot the least saturation margin was xmp1's 53 mV and is now 72 mV, on another device (`make headroom`, schematic, doc/headroom.md at 13765ec).
