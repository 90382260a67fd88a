# Ground rejection, attempt 1: a capacitor from gn to vss

Change: five pieces of the 20.2 um Miller unit (4.1 pF at tt) from gn to vss in lysbuf_output, as large as Ccn. Ground ripple on cn draws s Ccn v through Ccn, and the aim was to return the same current into the integrating node from vss.

Rerun with:

    bench/attempt.sh doc/attempts/ground_rejection_1.patch psrr --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
    bench/attempt.sh doc/attempts/ground_rejection_1.patch loop --schematic --corner ff_hot,ff_cold --at level=0.17,0.42,0.83 -j 2

| Corner | Ground rejection | As built | Supply rejection | As built |
|---|---|---|---|---|
| tt | 31.6 dB | 31.5 dB | 44.4 dB | 45.6 dB |
| ss_cold | 28.6 dB | 28.3 dB | 40.3 dB | 42.2 dB |
| ss_hot | 29.9 dB | 29.8 dB | 42.1 dB | 43.5 dB |
| ff_cold | 33.6 dB | 33.5 dB | 46.9 dB | 48.1 dB |
| ff_hot | 34.2 dB | 34.1 dB | 47.4 dB | 48.5 dB |

Schematic. The phase margin falls to 52.2 deg (ff_hot, 0.42 of VDD) and the gain margin to 9.1 dB (ff_hot, 0.17 of VDD), below the specification's 55 deg and 10 dB.

The ground rejection does not move, because gn does not stand still against ground ripple: the class-AB stack refers gn to vss and holds MNo's gate-source voltage, so gn follows vss and the capacitor carries no current. What it adds is 4.1 pF on the second stage's input, which lowers the output pole. Not kept.
