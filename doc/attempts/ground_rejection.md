# Ground rejection

The project row ground_rejection holds the pad's rejection of 1 V of ripple at 100 kHz on the macro's vss at 40 dB at every corner, with the input and the load on a quiet bench ground (psrr bench, stretch). The last sign-off run gives 27.7 dB at ss_cold and 30.8 dB at tt on the extracted macro, while the supply rejection on vdd is 41.5 dB or more.

## What sets it

The loop holds drv still, and each Miller capacitor's return node follows one rail: cp follows vdd through the PMOS cascode's gate, and cn follows vss through the NMOS cascode's gate (doc/psrr.md). Ripple on a rail draws s C v through that rail's share of the Miller capacitance into the integrating node, and the loop answers as it does to an input error. The pad moves by

    v_pad / v_rail = (f / fc) x share

where fc is the loop crossover and share is the part of the Miller capacitance returned to that rail. The total capacitance cancels out: with fc held, a smaller capacitance needs a smaller gm and draws the same error. The two shares add up to one, so ripple common to both rails passes the whole capacitance.

With one piece of the unit on cp and five on cn the shares are 1/6 and 5/6. At tt (fc near 3 MHz, 29.5 dB at 100 kHz) that gives 45 dB on vdd and 31 dB on vss, and at ss_cold (fc near 1.9 MHz) 41 and 27 dB, which is what the psrr bench reads. An equal split gives at best 6 dB above fc/f on both rails, 35.5 dB at tt and 31.6 dB at ss_cold. 40 dB on both rails at every corner needs fc/f of 34 dB, a crossover of 5 MHz at ss_cold and, with the spread of 2.3 between ss_cold and ff_hot, near 12 MHz at ff_hot, against the 6 MHz that the Rprot and 20 pF pole allows. The row is out of reach in this topology. A Miller return that follows neither rail needs a node referred to the tester's ground, which the macro does not have, or a loop with more gain at 100 kHz than one integrator gives.

## Attempts

Each attempt is a patch on the circuit of acb712c, rerun on a copy by the command in its record. All figures are schematic, and the circuit as built gives, from `signoff sim signoff/lysbuf.toml psrr --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` and `signoff sim signoff/lysbuf.toml loop --schematic --corner ff_hot,ff_cold --at level=0.17,0.42,0.83 -j 2` at acb712c:

| Attempt | Change | Ground, worst | Supply, worst | Phase margin, worst | Gain margin, worst |
|---|---|---|---|---|---|
| as built | one piece on cp, five on cn | 28.3 dB | 42.2 dB | 57.4 deg | 11.6 dB |
| ground_rejection_1.md | five pieces from gn to vss | 28.6 dB | 40.3 dB | 52.2 deg | 9.1 dB |
| ground_rejection_2.md | two pieces on cp, four on cn | 30.1 dB | 36.5 dB | 56.3 deg | 11.1 dB |
| ground_rejection_3.md | four pieces on cn | 30.2 dB | 42.3 dB | 50.7 deg | 9.8 dB |

The worst ground and supply figures are at ss_cold, and the margins at ff_hot, among 0.17, 0.42 and 0.83 of VDD. Every attempt follows the expression above: a split moves rejection from one rail to the other, and a higher crossover buys 1.8 dB on ground for 6.6 deg of phase margin and 1.8 dB of gain margin, which takes both below the specification's limits. The row stays printed as unmet (stretch), and the datasheet gives both rails at every corner.
