# Mirror probes that followed the pole they were to remove

The first handover bench (commit 19f44bf) took a mirror out of the loop by holding its outputs at their operating current and adding current-controlled sources that followed the mirror's own input device: xmn9 for the adder, xmn3 for the switch mirror and xmn5 for the summing mirror. That is right for the adder, whose input device xmn9 feeds the diode node addp from outside. It is wrong for the two diode-connected mirrors, because the current of xmn3 or xmn5 is set by the voltage of the diode node, so it already carries that node's pole. The copies then removed only the output devices' gate capacitance from the node. In the record made with it (doc/handover.md at commit db0882a, `make handover`, extracted) the summing mirror probe gave +4.2 deg of phase margin at ff_hot and 0.4 of VDD and the switch mirror probe nothing.

The mirror probes now move every gate on the diode node to a net that an ideal unity-gain buffer drives from the node, so the node keeps only its drains and wiring (commit adf3b37). The adder takes the same probe, so the three read alike. The same run then gives +9.2 deg for the summing mirror at ff_hot and 0.4 of VDD and still nothing for the switch mirror (doc/handover.md generated from the runs of adf3b37, `make handover`, extracted).
