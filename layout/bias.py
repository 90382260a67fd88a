import gdstk

import devices
from devices import rect
from input import NPAIR_UNITS
from pieces import (RAIL, Channel, Rail, height, nwell_row, schematic, schematic_sizes, strap_nets, wire_resistor,
                    wire_row)


# LYSBUF_BIAS

def bias():
    cell = gdstk.Cell("lysbuf_bias")
    size = schematic_sizes("lysbuf_bias")
    kinds = {}

    def fet(instance, kind, count=1):
        kinds[instance] = (kind, dict(w=size[instance]["w"] / count, l=size[instance]["l"], nf=1, guard=1))
        return instance

    # xmds is the NMOS pair's device type and length, so it is drawn in that pair's unit
    pair_kind, pair_width, pair_length, _ = schematic("lysbuf_input")["xmn1"]
    if (schematic("lysbuf_bias")["xmds"][0], size["xmds"]["l"]) != (pair_kind, pair_length):
        raise ValueError("xmds is not the device type and length of xmn1")
    xmds_units = round(size["xmds"]["w"] * NPAIR_UNITS / pair_width)
    if abs(xmds_units * pair_width / NPAIR_UNITS - size["xmds"]["w"]) > 1e-6:
        raise ValueError("xmds is not a whole number of the NMOS pair's units")

    # rows: (device, (left strip, right strip, gate, body))
    nmos = [
        (fet("xmb2a", "nfet_01v8"), ("nr", "vbp", "nref", "vss")),
        (fet("xmb2b", "nfet_01v8"), ("nr", "vbp", "nref", "vss")),
        (fet("xmb1", "nfet_01v8"), ("vss", "nref", "nref", "vss")),
        (fet("xmb2c", "nfet_01v8"), ("nr", "vbp", "nref", "vss")),
        (fet("xmb2d", "nfet_01v8"), ("nr", "vbp", "nref", "vss")),
        *[(fet("xmds", pair_kind, xmds_units), ("vss", "vswd", "vswd", "vss"))] * xmds_units,
        (fet("xmdn", "nfet_01v8"), ("vss", "vbn", "vbn", "vss")),
        (fet("xmbpc", "nfet_01v8"), ("vss", "vbpc", "vbn", "vss")),
        (fet("xmdnc", "nfet_01v8"), ("vss", "vbnc", "vbnc", "vss")),
        (fet("xms2", "nfet_01v8"), ("vss", "sux", "nref", "vss")),
        (fet("xms3", "nfet_01v8"), ("nref", "vbp", "sux", "vss")),
        (fet("xms4", "nfet_01v8"), ("vss", "sux", "enbi", "vss")),
        (fet("xmnd1", "nfet_01v8"), ("vss", "nref", "enbi", "vss")),
        (fet("xmnd2", "nfet_01v8"), ("vss", "vbn", "enbi", "vss")),
        (fet("xmnd3", "nfet_01v8"), ("vss", "vbnc", "enbi", "vss")),
        (fet("xmnd4", "nfet_01v8"), ("vss", "vsw", "enbi", "vss")),
        (fet("xmi1n", "nfet_01v8"), ("vss", "enbi", "en", "vss")),
        (fet("xmi2n", "nfet_01v8"), ("vss", "ena", "enbi", "vss")),
        (fet("xmrn", "nfet_01v8"), ("vss", "rdyb", "vbn", "vss")),
        (fet("xmr1n", "nfet_01v8"), ("vss", "rdy", "rdyb", "vss")),
        (fet("xmr2n", "nfet_01v8"), ("vss", "enb", "rdy", "vss")),
    ]
    pmos = [
        (fet("xmi1p", "pfet_01v8"), ("vdd", "enbi", "en", "vdd")),
        (fet("xmi2p", "pfet_01v8"), ("vdd", "ena", "enbi", "vdd")),
        (fet("xmpd1", "pfet_01v8"), ("vdd", "vbp", "ena", "vdd")),
        (fet("xmpd2", "pfet_01v8"), ("vdd", "vbpc", "ena", "vdd")),
        (fet("xms1a", "pfet_01v8"), ("su1", "sux", "enbi", "vdd")),
        (fet("xms1b", "pfet_01v8"), ("su1", "su2", "enbi", "vdd")),
        (fet("xms1c", "pfet_01v8"), ("su3", "su2", "enbi", "vdd")),
        (fet("xms1d", "pfet_01v8"), ("su3", "vdd", "enbi", "vdd")),
        (fet("xmrs", "pfet_01v8"), ("vdd", "rdyb", "ena", "vdd")),
        (fet("xmr1p", "pfet_01v8"), ("vdd", "rdy", "rdyb", "vdd")),
        (fet("xmr2p", "pfet_01v8"), ("vdd", "enb", "rdy", "vdd")),
        (fet("xmrw1", "pfet_01v8"), ("rw1", "rdyb", "vss", "vdd")),
        (fet("xmrw2", "pfet_01v8"), ("rw1", "rw2", "vss", "vdd")),
        (fet("xmrw3", "pfet_01v8"), ("rw3", "rw2", "vss", "vdd")),
        (fet("xmrw4", "pfet_01v8"), ("rw3", "vdd", "vss", "vdd")),
        (fet("xmrk", "pfet_01v8"), ("rdp", "rdyb", "rdy", "vdd")),
        (fet("xmrc", "pfet_01v8"), ("vdd", "vdd", "rdyb", "vdd")),
    ]

    # Matched mirror row: units the size of xmdpc, all in the same orientation and mirrored
    # about xmdpc in the middle, so every mirror spreads its units evenly along the row.
    fet("xmdpc", "pfet_01v8_lvt")
    mirrors = {"xmb3": "vbp", "xmb4": "nref", "xmbn": "vbn", "xmbnc": "vbnc", "xmbs": "vsw"}
    units = {instance: round(size[instance]["w"] / size["xmdpc"]["w"]) for instance in mirrors}
    for instance in mirrors:
        if size[instance]["l"] != size["xmdpc"]["l"] or units[instance] % 2:
            raise ValueError(f"{instance} is not an even number of xmdpc units")
    half = []
    for turn in range(max(units.values()) // 2):
        order = list(mirrors) if turn % 2 == 0 else list(mirrors)[::-1]
        half += [instance for instance in order if units[instance] > 2 * turn]
    mirror = [("xmdpc", ("vdd", mirrors[instance], "vbp", "vdd")) for instance in half]
    # xmrp, the ready detector's single unit, sits beside xmdpc at the row's middle
    if size["xmrp"] != size["xmdpc"]:
        raise ValueError("xmrp is not one xmdpc unit")
    middle = [("xmdpc", ("vdd", "vbpc", "vbpc", "vdd")), ("xmdpc", ("vdd", "rdp", "vbp", "vdd"))]
    mirror = mirror + middle + mirror[::-1]

    # resistors split into two series segments of half the length
    for instance in ("xrb", "xrsw"):
        kinds[instance] = ("res_high_po_0p69", dict(w=size[instance]["w"], l=size[instance]["l"] / 2,
                                                    wmax=size[instance]["w"]))
    parts = devices.generate(kinds)

    # channels and rows, bottom up
    gap = 0.8
    vss = Rail("vss", 0)
    under_nmos = Channel(RAIL + gap, ["nr", "nref"])
    nmos_y = under_nmos.top + gap
    over_nmos = Channel(nmos_y + height(parts, nmos) + gap,
                        ["en", "enb", "enbi", "ena", "sux", "vswd", "vbp", "nref", "vbn", "vbpc", "vbnc", "vsw",
                         "rdyb", "rdy"],
                        pins=["en", "enb", "enbi", "rdy"])
    under_pmos = Channel(over_nmos.top + gap, ["enbi", "en", "ena", "vbp", "vbpc", "sux", "su2", "vdd",
                                               "rdyb", "rdy", "enb", "rw2", "vss"])
    pmos_y = under_pmos.top + gap
    over_pmos = Channel(pmos_y + height(parts, pmos) + gap, ["vdd", "su1", "su3", "rw1", "rw3", "rdp"])
    under_mirror = Channel(over_pmos.top + gap, ["vbp", "nref", "vbn", "vbnc", "vsw", "vbpc", "rdp"],
                           pins=["vbp", "vbpc", "vbn", "vbnc", "vsw"])
    mirror_y = under_mirror.top + gap
    vdd = Rail("vdd", mirror_y + height(parts, mirror) + gap)
    channels = [vss, under_nmos, over_nmos, under_pmos, over_pmos, under_mirror, vdd]

    left = 2.0
    nmos_right = wire_row(cell, parts, nmos, left, nmos_y, [under_nmos, vss], [over_nmos])
    pmos_right = wire_row(cell, parts, pmos, left, pmos_y, [under_pmos], [over_pmos], flip=True)
    mirror_right = wire_row(cell, parts, mirror, left, mirror_y, [under_mirror], [vdd], flip=True)
    nwell_row(cell, parts, pmos, left, pmos_y, pmos_right)
    nwell_row(cell, parts, mirror, left, mirror_y, mirror_right)

    # straps joining a net's tracks across channels
    x = max(nmos_right, pmos_right, mirror_right) + 1.0
    x = strap_nets(cell, channels, x)

    # resistor segments, bridged at the top
    x += 1.0
    base = under_nmos.top + 0.5
    pads = []
    for device, net in (("xrb", "nr"), ("xrb", "vss"), ("xrsw", "vswd"), ("xrsw", "vsw")):
        pads.append(wire_resistor(cell, parts[device], x, base, net, [under_nmos, vss, over_nmos], vss))
        x += devices.bbox(parts[device])[2] - devices.bbox(parts[device])[0] + 0.6
    for first, second in ((pads[0], pads[1]), (pads[2], pads[3])):
        top_a, top_b = first[1], second[1]
        rect(cell, "met1", top_a[0], top_a[1], top_b[2], top_a[3])

    width = devices.snap(x + 0.4)
    for channel in channels:
        channel.draw(cell, width)
    return cell
