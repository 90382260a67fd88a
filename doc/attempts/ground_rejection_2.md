# Ground rejection, attempt 2: the Miller split moved toward cp

Change: two pieces of the Miller unit on cp and four on cn (one and five as built), the total unchanged. cp follows vdd and cn follows vss, so the split sets each rail's share of the Miller current.

Rerun with:

    bench/attempt.sh doc/attempts/ground_rejection_2.patch psrr --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
    bench/attempt.sh doc/attempts/ground_rejection_2.patch loop --schematic --corner ff_hot,ff_cold --at level=0.17,0.42,0.83 -j 2

| Corner | Ground rejection | As built | Supply rejection | As built |
|---|---|---|---|---|
| tt | 33.1 dB | 31.5 dB | 40.1 dB | 45.6 dB |
| ss_cold | 30.1 dB | 28.3 dB | 36.5 dB | 42.2 dB |
| ss_hot | 31.6 dB | 29.8 dB | 37.9 dB | 43.5 dB |
| ff_cold | 35.0 dB | 33.5 dB | 42.6 dB | 48.1 dB |
| ff_hot | 35.7 dB | 34.1 dB | 43.1 dB | 48.5 dB |

Schematic. Phase margin 56.3 deg and gain margin 11.1 dB at worst (ff_hot), about as built.

The vss share falls from 5/6 to 4/6 (1.9 dB expected, 1.6 to 1.8 dB read) and the vdd share doubles (6 dB expected, 5.4 to 5.7 dB read). The supply rejection falls below 40 dB at tt, ss_cold and ss_hot, which the project row psrr_corners holds and the specification's psrr row binds at tt. Not kept.
