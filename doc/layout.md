# Layout

The macro is drawn by the gdstk script in layout/, one module a block and the top in layout/lysbuf.py (`make layout`, build/gds/lysbuf.gds). Every transistor, resistor and capacitor is a cell from the kit's own Magic device generators, made headless and cached under build/layout/devices/. Routes are straight segments placed by the script: terminals drop on met2 to met3 tracks in channels between device rows, and met2 straps join a net's tracks across channels. The top routes on met3 and met4. The GDS is never committed. doc/layout.png comes from `make picture`.

![lysbuf layout](layout.png)

## Floorplan

The macro is 545.8 x 156.7 um (85,532 um2).

| Block | Lower-left corner (um) | Size (um) |
|---|---|---|
| lysbuf_input | 11.0, 2.5 | 252.4 x 145.2 |
| lysbuf_output | 274.4, 2.5 | 203.8 x 34.8 |
| lysbuf_classab | 274.4, 82.6 | 79.4 x 65.1 |
| lysbuf_bias | 406.1, 39.8 | 137.2 x 97.7 |
| lysbuf_protect | 482.2, 2.5 | 61.1 x 34.5 |

The ports in, en, vdd and vss sit on the left outline and pad on the right, all on met3. sns is labelled on its return path along the bottom edge, where the loop bench probes it. Every block has a 2 um met3 vss rail along its bottom edge and a vdd rail along its top edge, joined by met3 and 4 um met4 straps. The bias's right end lines up with the protection's, where the straps join their rails. No met4 crosses the MIM capacitors.

The bias and enable lines (vbp, vbpc, vbn, vbnc, vsw, en, enb, enbi and rdy) run from the bias's left edge on met3 tracks over the input and the class AB, with met4 columns in the channels on both sides of the input and between the class AB and the bias. enbi reaches the input's power-down pulls on cn, cn1, na and swd, and rdy the gate of the output's gp pull-up. The input's start-up sinks stay on enb.

The input's rows are, bottom up: the summing mirror and its cascodes, the NMOS pair and the switch mirror, the PMOS pair between its tail and the PMOS cascodes, and the top sources with the R12 adder. The start-up sinks xmsu1, xmsu2 and xmsu3 are not matched. They sit at the right end of the input's bottom NMOS row, after the power-down pulls and xmbpr, and their local net startn runs in the channel under that row. The floor source xmpf sits at the end of the tail's n-well on vdd, beside the tail units that share its gate vbp. The tail pull-up xmutn and the wells' pull-up xmuwp sit after the other enable pulls in the cascodes' n-well on vdd, and tailn reaches xmutn through the channel under that row. The replica's drain switch xmwe sits with the power-down pulls in the bottom NMOS row, and its drain net wellr runs up to xmws through the channels and a strap.

## Matching

- Both input pairs are common-centroid (ABBAABBAABBAABBA) from eight equal single-finger units a device, with a shorted dummy at each end. The NMOS pair's unit is 8/2 um and the PMOS pair's 16/2 um. The PMOS pair sits in an n-well on wellp together with xmws, the replica of the current switch that sets that well. The current switch has an n-well of its own on tailp.
- The tail xmpt is eight of the PMOS pair's 16/2 um units, in an n-well on vdd. The wells' source xmwt is four more of them in the same well, after the floor source. The bias's xmds has the NMOS pair's device type and length and is two of that pair's 8/2 um units.
- The switch mirror is twenty 2/2 um units, eight of the diode xmn3 and six each of the tail xmn4 and the adder xmn9, in a row mirrored about its middle (CABACBACBA ABCABCABAC, where A is a diode unit, B an adder unit and C a tail unit) with a dummy at each end.
- The folded-cascode top sources, the R12 adder and the diode of their gate (xmp3, xmp4, xmp9, xmp10, xmp11 and xmdpr) are one interdigitated row of 32/4 um pfet_01v8 units (4, 4, 6, 3, 3 and 2), with a dummy at each end. xmp10 and xmp11 have three units each, so a dummy sits in the middle of the row and the two trade sides next to it, which keeps every centroid in the middle. The summing mirror xmn5/xmn6 and the cascodes on both sides are common-centroid rows with dummies.
- The bias's PMOS mirrors are one row of equal units, mirrored about the cascode diode, and the four xmb2 units sit two on each side of xmb1. The ready detector's copy xmrp is one more unit of that row, beside the cascode diode in the middle.
- The floating class-AB pair sits beside its floating-source copy, same orientation, each PMOS in its own n-well tied to its source.
- MPo and MNo are 20 fingers each of the very unit of their replicas in the class-AB stacks (2/0.5 and 6/0.3 um), all in the same orientation. Ccp and Ccn are one and five pieces of one 20.2 um MIM unit, in a row.
- Every output finger, the supply switch and every clamp has its own guard ring. drv is at least 3 um of met3 from the output stage through Rprot's drain end, and pad a 5.1 um met3 bar.

## Views

We hand the macro to the chip as a LEF abstract, a Verilog stub, the SPICE netlists and a Verilog-A model.

| View | File | Source |
|---|---|---|
| LEF abstract | build/lef/lysbuf.lef | written by `make layout` after the GDS |
| Verilog stub | circuit/lysbuf.v | kept by hand |
| SPICE netlists | circuit/lysbuf*.sp | kept by hand |
| Verilog-A model | model/lysbuf.va | kept by hand, compiled by `make model` |

The LEF is written by Magic's own `lef write -hide` from the GDS, driven by layout/lef.py, as a CLASS BLOCK macro the size of the GDS's outline. The GDS carries only label text, so the script sets each port's index, class and use on its label in Magic before writing:

| Pin | Direction | Use | Layer |
|---|---|---|---|
| in | INPUT | SIGNAL | met3 |
| en | INPUT | SIGNAL | met3 |
| pad | OUTPUT | SIGNAL | met3 |
| vdd | INOUT | POWER | met3 |
| vss | INOUT | GROUND | met3 |

Each pin is its net's met3 at the edge of the macro. Everything else, from nwell to met4, is obstruction, cut back around the pins. sns keeps its label in the GDS for the loop bench's probe, but it is not a port of the macro. The script turns that label back into plain text, so the sns track is covered by the met3 obstruction.

The Verilog stub declares module lysbuf with the subcircuit's ports in the same order (in, en, pad, vdd, vss) and an empty body, for the chip's netlist. The SPICE netlists are the schematic that LVS matches and the benches simulate, with lysbuf.sp as the top and one file a block. The Verilog-A model has the same ports, and its parameters are fitted by the model bench to the extracted macro. tests/test_views.py reads the stub with Yosys and checks it against the subcircuit, and writes the LEF again from the GDS and checks its pins and size.

## Checks

`signoff run signoff/lysbuf_drawn.toml` runs Magic's full DRC and the kit's KLayout deck (zero errors), netgen LVS against circuit/lysbuf*.sp (a unique match), Magic's capacitance extraction (5.2 pF of wiring) and the LEF's size, pins and cover, then the settling row on the extracted macro. Density and antenna rules are not run. `signoff extract signoff/lysbuf_drawn.toml lysbuf` gives the match in about 20 s while drawing.

The last run of `signoff run signoff/lysbuf_drawn.toml` on this layout passed every check. The extracted macro settles in 0.613 us at tt, 1.085 us at ss_cold and 0.420 us at ff_hot, and the planted fault tests/faults/sense_tap_layout.patch was caught by LVS.
