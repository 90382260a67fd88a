# Pad jump toward VDD at wake-up

In every wake case the pad first rose toward VDD and then slewed back (0.74 V beyond the span between its start and final values at tt, 0.75 V at ss_cold, on the schematic before the fix). The gate pulls of MPo and MNo released with `en`, before the reference ran, so the output stage came up with its gates wherever the unbiased folded cascode left them. The wake bench of that circuit (285ad19) prints no excursion, so these two figures came from a run outside the project and cannot be rerun.

Fix: the bias holds enb high until vbn runs, through a weak pull-up on a node that an NMOS on vbn pulls down, and two inverters. MPo's supply switch and MNo's gate pull follow enb, so both output devices stay off while the reference starts. The remaining excursion is the 10 kOhm load pulling the released pad toward VDD/2 during the start, and the wake bench prints it as wake_excursion_v.
