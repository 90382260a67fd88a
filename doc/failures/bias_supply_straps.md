# Bias supply left open when the output stage grew

With one Ccp piece and five Ccn pieces of 20.2 um in a row, the output stage grew by 28 um and the protection moved right with it. The met4 straps that join the bias's rails to the protection's are placed from the protection's left edge, so both fell beyond the bias's right end. LVS found the bias's vdd as a net of its own (its n-wells and vdd sources), while vss stayed joined through the substrate.

Fix: the bias is placed so that its right end lines up with the protection's, and the straps cross both rails whatever the output stage's width.
