import sys

import gdstk

import devices
from bias import bias
from devices import moved, pin, place, rect, via_stack
from input import input_block
from output import classab, output
from protect import protect

OUT = devices.ROOT / "build" / "gds"
BLOCKS = {"lysbuf_protect": protect, "lysbuf_bias": bias, "lysbuf_input": input_block,
          "lysbuf_classab": classab, "lysbuf_output": output}

WIRE = 0.5  # signal width on met3 and met4
PITCH = 1.0
STRAP = 4.0  # supply straps on met4


# ROUTING
# Stubs and tracks run on met3, columns in the channels on met4, so they cross freely.

def pins(reference):
    """Pin boxes of a placed block by net, where the reference puts them."""
    cell, found = reference.cell, {}
    for label in cell.labels:
        if label.texttype != devices.PIN_PURPOSE:
            continue
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if ((polygon.layer, polygon.datatype) == (label.layer, devices.PIN_PURPOSE)
                    and x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1):
                found[label.text] = moved(reference, (x0, y0, x1, y1))
    return found


def via(cell, x, y):
    via_stack(cell, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, "met3", "met4")


def column(cell, x, boxes, heights=()):
    """A met4 column at x, a met3 stub to it from each pin along the pin's band, reaching up or down to heights."""
    heights = list(heights)
    for x0, y0, x1, y1 in boxes:
        rect(cell, "met3", min(x0, x - WIRE / 2), y0, max(x1, x + WIRE / 2), y1)
        via(cell, x, (y0 + y1) / 2)
        heights.append((y0 + y1) / 2)
    rect(cell, "met4", x - WIRE / 2, min(heights) - WIRE / 2, x + WIRE / 2, max(heights) + WIRE / 2)


def track(cell, y, xs, left=None):
    """A met3 track at height y, cut up to the column at each of xs."""
    rect(cell, "met3", min(xs) - WIRE / 2 if left is None else left, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
    for x in xs:
        via(cell, x, y)


def strap(cell, x, rails):
    """A met4 supply strap from x over the rails, cut down to each of them."""
    rect(cell, "met4", x, min(rail[1] for rail in rails), x + STRAP, max(rail[3] for rail in rails))
    for rail in rails:
        via_stack(cell, x, rail[1], x + STRAP, rail[3], "met3", "met4")


def merge_devices(cell):
    """Blocks read the same cached device into separate cells, so keep one cell of each name."""
    first = {}
    for child in cell.dependencies(True):
        first.setdefault(child.name, child)
    for child in [cell, *first.values()]:
        for reference in child.references:
            reference.cell = first[reference.cell.name]


# LYSBUF

def top(blocks):
    cell = gdstk.Cell("lysbuf")
    width = {name: devices.bbox(block)[2] for name, block in blocks.items()}
    height = {name: devices.bbox(block)[3] for name, block in blocks.items()}

    # floor plan
    # The input sits between two channels. Class AB over the output stage and the protection beside it face
    # the right channel, and the bias sits over the output stage with its own channel beside the class AB.
    base = 2.5  # room for the sns return under the vss rail
    left = 11.0
    right = left + width["lysbuf_input"] + 11.0
    protect_x = right + width["lysbuf_output"] + 4.0
    # The bias's right end stays over the protection, where the supply straps join the two.
    bias_x = max(right + width["lysbuf_classab"] + 11.0, protect_x + width["lysbuf_protect"] - width["lysbuf_bias"])
    placed = {
        "input": place(cell, blocks["lysbuf_input"], left, base),
        "output": place(cell, blocks["lysbuf_output"], right, base),
        "classab": place(cell, blocks["lysbuf_classab"], right,
                         base + height["lysbuf_input"] - height["lysbuf_classab"]),
        "protect": place(cell, blocks["lysbuf_protect"], protect_x, base),
        "bias": place(cell, blocks["lysbuf_bias"], bias_x, base + height["lysbuf_output"] + 2.5),
    }
    box = {name: pins(reference) for name, reference in placed.items()}

    def spread(nets, start):
        return {net: start + index * PITCH for index, net in enumerate(nets)}

    # channel columns and the tracks over the input
    # The input's na pin shares its band with the output stage's enb pin, so na must stay left of enb.
    west = spread(["en", "enb", "enbi", "vbp", "vbpc", "vbnc", "vsw", "sns", "rdy"], 2.5)
    east = spread(["cp", "gp", "gn", "pa", "na", "vbp", "vbn", "enb", "rdy", "enbi"], left + width["lysbuf_input"] + 1.5)
    middle = spread(["en", "enb", "enbi", "rdy", "vbp", "vbn", "vbnc", "vsw", "vbpc"],
                    right + width["lysbuf_classab"] + 1.5)
    tracks = spread(["vbn", "vbp", "enb", "enbi", "rdy", "en", "vbpc", "vbnc", "vsw"],
                    base + height["lysbuf_input"] + 0.8)

    # bias lines over the input and the class AB
    for net, y in tracks.items():
        xs = [middle[net]]
        column(cell, middle[net], [box["bias"][net]], [y])
        if net in west:
            column(cell, west[net], [box["input"][net]], [y])
            xs.append(west[net])
        if net in east:
            column(cell, east[net], [box[block][net] for block in ("classab", "output") if net in box[block]], [y])
            xs.append(east[net])
        track(cell, y, xs, 0 if net == "en" else None)
    pin(cell, "en", 0, tracks["en"] - WIRE / 2, 1.0, tracks["en"] + WIRE / 2)

    # input to class AB and output stage
    for net in ["pa", "na", "gp", "gn", "cp"]:
        column(cell, east[net], [box[block][net] for block in ("input", "classab", "output") if net in box[block]])
    source, sink = box["input"]["cn"], box["output"]["cn"]
    rect(cell, "met3", source[0], max(source[1], sink[1]), sink[2], min(source[3], sink[3]))

    # in
    x0, y0, x1, y1 = box["input"]["inp"]
    rect(cell, "met3", 0, y0, x1, y1)
    pin(cell, "in", 0, y0, 1.0, y1)

    # sns returns under the vss rail, away from drv and pad
    sns_y = WIRE / 2
    sns_x = box["protect"]["sns"][2] + 1.0
    column(cell, sns_x, [box["protect"]["sns"]], [sns_y])
    column(cell, west["sns"], [box["input"]["inn"]], [sns_y])
    track(cell, sns_y, [west["sns"], sns_x])
    pin(cell, "sns", west["sns"] + 2.0, sns_y - WIRE / 2, west["sns"] + 4.0, sns_y + WIRE / 2)

    # drv and pad, as wide as their pins
    source, sink = box["output"]["drv"], box["protect"]["drv"]
    rect(cell, "met3", source[0], source[1], sink[0], source[3])
    rect(cell, "met3", source[2], min(source[1], sink[1]), sink[0], max(source[3], sink[3]))
    x0, y0, x1, y1 = box["protect"]["pad"]
    edge = x1 + 2.5
    rect(cell, "met3", x0, y0, edge, y1)
    pin(cell, "pad", edge - 2.0, y0, edge, y1)

    # supplies
    # Rails that share a height are joined on met3, the rest by straps clear of the MIM capacitors.
    vss = box["input"]["vss"]
    rect(cell, "met3", 0, vss[1], box["protect"]["vss"][2], vss[3])
    pin(cell, "vss", 0, vss[1], 2.0, vss[3])
    vdd = box["input"]["vdd"]
    rect(cell, "met3", 0, vdd[1], box["classab"]["vdd"][2], vdd[3])
    pin(cell, "vdd", 0, vdd[1], 2.0, vdd[3])
    source, sink = box["output"]["vdd"], box["protect"]["vdd"]
    rect(cell, "met3", source[2], min(source[1], sink[1]), sink[0], max(source[3], sink[3]))
    for x in (right + 8.0, right + 40.0):
        strap(cell, x, [box["output"]["vss"], box["classab"]["vss"]])
        strap(cell, x + 8.0, [box["output"]["vdd"], box["classab"]["vdd"]])
    strap(cell, protect_x + 5.0, [box["protect"]["vss"], box["bias"]["vss"]])
    strap(cell, protect_x + 15.0, [box["protect"]["vdd"], box["bias"]["vdd"]])
    return cell


def main(names):
    cells = {name: BLOCKS[name]() for name in names or BLOCKS}
    for name, cell in cells.items():
        devices.write(cell, OUT / f"{name}.gds")
    if not names:
        lysbuf = top(cells)
        merge_devices(lysbuf)
        devices.write(lysbuf, OUT / "lysbuf.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
