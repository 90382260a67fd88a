# Supply ripple through the PMOS pair's wells

The first mend of the in pin's capacitance step tied the PMOS pair's wells to vdd (83bb6dc). It removed the step, but the idle pair's gate-to-body capacitance, about 0.5 pF a device, then sat between vdd and the pair's gates. Supply ripple reached the in pin through it and the 10 kOhm source. That current leads the supply by 90 deg, as the Miller share does (doc/psrr.md), so the two add. Supply rejection at 100 kHz fell to 42.3 dB at tt and 39.5 dB at ss_cold (`signoff sim signoff/lysbuf.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at 83bb6dc, extracted), against 44.8 and 41.5 dB in the last sign-off run before, so psrr_corners missed 40 dB at ss_cold.

Fix: the wells sit on wellp, which a replica of the current switch sets (200bc68). xmwt feeds four tail units' current, 5 uA, into xmws, a 4/1 um copy of the switch with its gate on vsw, so wellp is referred to vsw and ground like the tail it serves, and lies 0.1 to 0.3 V above the level at which the switch holds the tail. The wells therefore never forward-bias the pair's sources. While asleep the replica's drain is open and xmuwp holds wellp at vdd. xmwe closes the drain only once vbnc runs, because the replica would otherwise pull the wells below the tail while vsw is still low. With one tail unit (200bc68, ratio still 0.8) the same command gives 44.7 dB at tt and 41.4 dB at ss_cold. Four units (13765ec) let the wells recover from the charge that the pair's source junctions push into them on each step. The switch ratio of 0.75 lowers the loop gain at VDD/2, and the command at 13765ec gives 44.3 dB at tt and 40.6 dB at ss_cold.
