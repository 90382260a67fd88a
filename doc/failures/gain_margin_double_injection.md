# Gain margin that only the loop bench saw

Cutting Ccn from five pieces to four (5 pF to 4.2 pF in all) raised the loop gain at 100 kHz and took the transistors' THD at tt from -59.0 to -59.9 dBc (`signoff sim signoff/lysbuf.toml thd_transistor --schematic --corner tt`, at 19fd1ea with five pieces and at 8885bc6 with four). The loop bench of 8885bc6, which read the closed-loop formula, still gave 12.9 dB of gain margin and 65.4 deg of phase margin at worst (`signoff sim signoff/lysbuf.toml loop --schematic` at 8885bc6), well inside the rows. The double injection at sns (`signoff sim signoff/lysbuf.toml tian --schematic --corner ff_hot,ff_cold,ss_hot --at level=0.17,0.5,0.83` at 8885bc6) gave 9.95 dB at ff_cold and 0.83 of VDD, and 57.8 deg at ff_hot, because the closed-loop formula reads up to 5 dB and 9 deg high near the phase crossover (the same run prints the formula's margins beside them).

Fix: Ccn is five pieces again, which gives 11.7 dB and 62.4 deg at worst by double injection (the same tian command at 19fd1ea). A change that moves the crossover is now checked by double injection at the fast corners and three levels. The loop bench itself reads the loop gain that way since 2e373c4, and the tian bench has been removed.
