# Ground rejection, attempt 3: a higher crossover

Change: four pieces of the Miller unit on cn instead of five, one on cp as built. The crossover rises by about a fifth, and with it the loop gain at 100 kHz that divides the ripple on both rails.

Rerun with:

    bench/attempt.sh doc/attempts/ground_rejection_3.patch psrr --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
    bench/attempt.sh doc/attempts/ground_rejection_3.patch loop --schematic --corner ff_hot,ff_cold --at level=0.17,0.42,0.83 -j 2

| Corner | Ground rejection | As built | Supply rejection | As built |
|---|---|---|---|---|
| tt | 33.2 dB | 31.5 dB | 45.8 dB | 45.6 dB |
| ss_cold | 30.2 dB | 28.3 dB | 42.3 dB | 42.2 dB |
| ss_hot | 31.6 dB | 29.8 dB | 43.6 dB | 43.5 dB |
| ff_cold | 35.1 dB | 33.5 dB | 48.2 dB | 48.1 dB |
| ff_hot | 35.7 dB | 34.1 dB | 48.6 dB | 48.5 dB |

Schematic. The crossover at ff_hot rises from 4.68 to 5.50 MHz (0.83 of VDD), and the phase margin falls to 50.7 deg and the gain margin to 9.8 dB (ff_hot, 0.42 of VDD), below the specification's 55 deg and 10 dB.

Ground ripple gains 1.6 to 1.9 dB, as the higher crossover predicts, and the vdd figure holds because cp's share grows from 1/6 to 1/5 while the crossover rises. Reaching 40 dB at ss_cold this way needs more than three times the crossover. Not kept.
