# Bias supply left open when the output stage grew

With one Ccp piece and five Ccn pieces of 20.2 um in a row, the output stage grew by 28 um and the protection moved right with it (its block is 203.8 um wide as `make layout` draws it at 19fd1ea, against 175.9 um at 52eedfd). The met4 straps that join the bias's rails to the protection's are placed from the protection's left edge, so both fell beyond the bias's right end. LVS found the bias's vdd as a net of its own (its n-wells and vdd sources), while vss stayed joined through the substrate. That LVS run was made on a working copy of the layout before d6650cf and cannot be rerun, because 85e92f6, the one commit with these pieces and the old straps, stops in `make layout` where its input stage is not yet drawn.

Fix: the bias is placed so that its right end lines up with the protection's, and the straps cross both rails whatever the output stage's width.
