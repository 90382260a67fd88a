# Gain margin that only the loop bench saw

Cutting Ccn from five pieces to four (5 pF to 4.2 pF in all) raised the loop gain at 100 kHz and took the transistors' THD at tt from -59.0 to -59.9 dBc. The loop bench still gave 12.9 dB of gain margin and 65.4 deg of phase margin at worst (`signoff sim signoff/lysbuf.toml loop --schematic`), well inside the rows. The double injection at sns (`signoff sim signoff/lysbuf.toml tian --schematic --corner ff_hot,ff_cold,ss_hot --at level=0.17,0.5,0.83`) gave 9.95 dB at ff_cold and 0.83 of VDD, and 57.8 deg at ff_hot, because the bench's closed-loop formula reads up to 5 dB and 9 deg high near the phase crossover.

Fix: Ccn is five pieces again, which gives 11.7 dB and 62.4 deg at worst by double injection. A change that moves the crossover is now checked with the tian bench at the fast corners and three levels, not with the loop bench alone.
