import math

import gdstk

import devices
from devices import pin, place, rect, via_point, via_stack
from pieces import (RAIL, RING, Channel, Rail, height, mos, nwell_over, nwell_row, ring_offset, ring_to_rail,
                    row, schematic, strap_nets, wire_row)

UNIT = 10.0  # widest single finger in a split device
CAP_SIDE = 30.0  # largest w and l the MIM generator draws
WELL_GAP = 1.4  # between n-wells on different nets


def split(width):
    """Fewest equal fingers of at most UNIT, each on a 10 nm grid."""
    count = math.ceil(width / UNIT - 1e-9)
    while abs(width * 100 / count - round(width * 100 / count)) > 1e-6:
        count += 1
    return count


# LYSBUF_CLASSAB

def classab():
    cell = gdstk.Cell("lysbuf_classab")
    size = schematic("lysbuf_classab")
    kinds = {}

    def fet(instance, nets):
        kind, width, length, _ = size[instance]
        count = split(width)
        kinds[instance] = (kind, dict(w=round(width / count, 2), l=length, nf=1, guard=1))
        return [(instance, nets)] * count

    # rows: (device, (left strip, right strip, gate, body))
    nmos = (fet("xmfn", ("gn", "gp", "vabno", "vss")) + fet("xmfn2", ("na", "pa", "vabn", "vss"))
            + fet("xmdn2", ("dn1", "vabn", "vabn", "vss")) + fet("xmdn1", ("vss", "dn1", "dn1", "vss"))
            + fet("xmsk", ("vss", "vabp", "vbn", "vss")) + fet("xmpd", ("vss", "vabn", "enbi", "vss"))
            + fet("xmtp", ("vabpo", "vabp", "rdy", "vss")) + fet("xmon", ("vss", "vabno", "enb", "vss")))

    # One n-well per body net: xmfp, xmfp2 and xmdp2 each sit on their own source.
    wells = [
        fet("xmfp", ("gp", "gn", "vabpo", "gp")),
        fet("xmfp2", ("pa", "na", "vabp", "pa")),
        fet("xmdp2", ("dp1", "vabp", "vabp", "dp1")),
        fet("xmdp1", ("vdd", "dp1", "dp1", "vdd")) + fet("xmsr", ("vdd", "vabn", "vbp", "vdd"))
        + fet("xmtn", ("vabn", "vabno", "enb", "vdd")) + fet("xmop", ("vdd", "vabpo", "rdy", "vdd")),
    ]
    pmos = [part for well in wells for part in well]
    parts = devices.generate(kinds)

    # channels and rows, bottom up
    gap = 0.8
    vss = Rail("vss", 0)
    under_nmos = Channel(RAIL + gap, ["gn", "na", "dn1", "vabpo"])
    nmos_y = under_nmos.top + gap
    over_nmos = Channel(nmos_y + height(parts, nmos) + gap,
                        ["pa", "na", "gp", "gn", "vbp", "vbn", "enb", "enbi", "rdy", "vabn", "vabp", "vabno", "dn1"],
                        pins=["pa", "na", "gp", "gn", "vbp", "vbn", "enb", "enbi", "rdy"])
    under_pmos = Channel(over_nmos.top + gap, ["gn", "na", "vabp", "dp1", "vabn", "vbp", "vabno", "vabpo", "enb", "rdy"])
    pmos_y = under_pmos.top + gap
    over_pmos = Channel(pmos_y + height(parts, pmos) + gap, ["gp", "pa", "dp1", "vabn"])
    vdd = Rail("vdd", over_pmos.top + gap)
    channels = [vss, under_nmos, over_nmos, under_pmos, over_pmos, vdd]

    left = 2.0
    nmos_right = wire_row(cell, parts, nmos, left, nmos_y, [under_nmos, vss], [over_nmos])
    x = left
    for well in wells:
        right = wire_row(cell, parts, well, x, pmos_y, [under_pmos], [over_pmos, vdd], flip=True)
        nwell_row(cell, parts, well, x, pmos_y, right)
        x = right + WELL_GAP
    pmos_right = x - WELL_GAP

    # straps joining a net's tracks across channels
    x = max(nmos_right, pmos_right) + 1.0
    x = strap_nets(cell, channels, x)

    width = devices.snap(x + 0.4)
    for channel in channels:
        channel.draw(cell, width)
    return cell


# LYSBUF_OUTPUT

def stripe(cell, strip, side, low, high):
    """Via1 along a source or drain strip, widened away from the gate, and met2 from it over low..high."""
    x0, x1 = (strip[0] - 0.09, strip[2]) if side == "left" else (strip[0], strip[2] + 0.09)
    via_stack(cell, x0, strip[1], x1, strip[3], "met1", "met2")
    rect(cell, "met2", x0, min(strip[1], low), x1, max(strip[3], high))
    return (x0 + x1) / 2


def gate_bar(cell, pads, x0=None):
    """A met1 bar along one row of gate pads, out to x0 on the left; returns its middle height."""
    low, high = pads[0][1], pads[0][3]
    rect(cell, "met1", pads[0][0] - 0.08 if x0 is None else x0, low, pads[-1][2] + 0.08, high)
    return (low + high) / 2


def edge_pin(cell, net, y):
    via_stack(cell, 0, y - 0.6, 1.2, y + 0.6, "met1", "met3")
    pin(cell, net, 0, y - 0.6, 1.2, y + 0.6)


def output():
    cell = gdstk.Cell("lysbuf_output")
    size = schematic("lysbuf_output")
    replica = schematic("lysbuf_classab")

    # MPo and MNo are whole numbers of their replicas in the stacks
    def fingers(instance, unit):
        kind, width, length, _ = size[instance]
        unit_kind, unit_width, unit_length, _ = replica[unit]
        count = round(width / unit_width)
        if (kind, length) != (unit_kind, unit_length) or abs(count * unit_width - width) > 1e-6:
            raise ValueError(f"{instance} is not a whole number of {unit} fingers")
        return count, (kind, dict(w=unit_width, l=length, nf=1, **RING))

    mpo_count, mpo = fingers("xmpo", "xmdp1")
    mno_count, mno = fingers("xmno", "xmdn1")
    kind, width, length, _ = size["xmps"]
    mps_count = split(width)
    mps = (kind, dict(w=round(width / mps_count, 2), l=length, nf=1, **RING))

    # The generator clamps a MIM at 30 x 30, so a larger one is drawn as equal square pieces of the same area.
    # Ccp and Ccn are whole numbers of one unit, so their counts may differ.
    kind, width, length, _ = size["xccp"]
    if size["xccp"][:3] != size["xccn"][:3]:
        raise ValueError("xccp and xccn are not pieces of one unit")
    pieces = math.ceil(width * length / CAP_SIDE ** 2) if max(width, length) > CAP_SIDE else 1
    side = (round(math.sqrt(width * length / pieces), 2),) * 2 if pieces > 1 else (width, length)
    cap_counts = {"cp": pieces * size["xccp"][3], "cn": pieces * size["xccn"][3]}
    cap = (kind, dict(w=side[0], l=side[1]))

    parts = devices.generate({
        "mpo": mpo, "mno": mno, "mps": mps, "cap": cap,
        "mpu": ("pfet_01v8", dict(w=size["xmpu"][1], l=size["xmpu"][2], nf=1, **RING)),
        "mpn": ("nfet_01v8", dict(w=size["xmpn"][1], l=size["xmpn"][2], nf=1, **RING)),
    })
    wide = lambda name: devices.bbox(parts[name])[2] - devices.bbox(parts[name])[0]
    tall = lambda name: devices.bbox(parts[name])[3] - devices.bbox(parts[name])[1]

    # floor plan, bottom up
    gap = 0.6
    spine = 2.0  # enb from the xmpn gate up to the xmps gate bar
    small_x = 2.6
    rows_x = devices.snap(small_x + max(wide("mpu"), wide("mpn")) + 0.4)
    mno_y = RAIL / 2 - ring_offset(parts["mno"], "bottom")
    drv_bus = (mno_y + tall("mno") + gap, mno_y + tall("mno") + gap + 4.5)
    mpo_y = drv_bus[1] + gap
    vps_bus = (mpo_y + tall("mpo") + gap, mpo_y + tall("mpo") + gap + 2.0)
    mps_y = vps_bus[1] + gap
    vdd_y = mps_y + ring_offset(parts["mps"], "top") - RAIL / 2
    lanes = {"cp": (2.5, 3.3), "cn": (3.8, 4.6)}
    cap_y = lanes["cn"][1] + 1.35  # met3 keeps 1.2 from a bottom plate and 1.34 from capm

    # MNo and xmpn, rings on vss
    mno_rows = row(cell, parts["mno"], mno_count, rows_x, mno_y)
    for terminals in mno_rows:
        ring_to_rail(cell, terminals["ring"][0])
        stripe(cell, terminals["sd"][0], "left", 0.3, 0.3)
        stripe(cell, terminals["sd"][1], "right", drv_bus[0] + 0.5, drv_bus[0] + 0.5)
    gn = gate_bar(cell, [terminals["gate"][1] for terminals in mno_rows], 0)
    gate_bar(cell, [terminals["gate"][0] for terminals in mno_rows])
    edge_pin(cell, "gn", gn)

    mpn = mos(cell, parts["mpn"], small_x, RAIL / 2 - ring_offset(parts["mpn"], "bottom"))
    ring_to_rail(cell, mpn["ring"][0])
    stripe(cell, mpn["sd"][0], "left", 0.3, 0.3)
    via_point(cell, stripe(cell, mpn["sd"][1], "right", gn, gn), gn, "met1", "met2")
    enb_low = gate_bar(cell, [mpn["gate"][1]], spine - 0.16)
    gate_bar(cell, [mpn["gate"][0]])
    via_point(cell, spine, enb_low, "met1", "met2")

    # MPo, drains down to drv and sources up to vps
    mpo_rows = row(cell, parts["mpo"], mpo_count, rows_x, mpo_y)
    nwell_over(cell, parts["mpo"], mpo_count, rows_x, mpo_y)
    for terminals in mpo_rows:
        stripe(cell, terminals["sd"][0], "left", vps_bus[0] + 0.5, vps_bus[0] + 0.5)
        stripe(cell, terminals["sd"][1], "right", drv_bus[1] - 0.5, drv_bus[1] - 0.5)
    gp = gate_bar(cell, [terminals["gate"][0] for terminals in mpo_rows], 0)
    gate_bar(cell, [terminals["gate"][1] for terminals in mpo_rows])
    edge_pin(cell, "gp", gp)
    mpo_right = rows_x + mpo_count * (wide("mpo") + 0.4) - 0.4

    # xmps and xmpu, rings on vdd
    mps_rows = row(cell, parts["mps"], mps_count, rows_x, mps_y)
    nwell_over(cell, parts["mps"], mps_count, rows_x, mps_y)
    for terminals in mps_rows:
        ring_to_rail(cell, terminals["ring"][1])
        stripe(cell, terminals["sd"][0], "left", vdd_y + RAIL - 0.3, vdd_y + RAIL - 0.3)
        stripe(cell, terminals["sd"][1], "right", vps_bus[1] - 0.5, vps_bus[1] - 0.5)
    enb = gate_bar(cell, [terminals["gate"][0] for terminals in mps_rows], 0)
    gate_bar(cell, [terminals["gate"][1] for terminals in mps_rows])
    edge_pin(cell, "enb", enb)
    via_point(cell, spine, enb, "met1", "met2")
    rect(cell, "met2", spine - 0.16, enb_low, spine + 0.16, enb)
    mps_right = rows_x + mps_count * (wide("mps") + 0.4) - 0.4

    mpu_y = vdd_y + RAIL / 2 - ring_offset(parts["mpu"], "top")
    mpu = mos(cell, parts["mpu"], small_x, mpu_y)
    rect(cell, "nwell", small_x, mpu_y, rows_x + 1.0, mpu_y + tall("mpu"))
    ring_to_rail(cell, mpu["ring"][1])
    stripe(cell, mpu["sd"][0], "left", vdd_y + RAIL - 0.3, vdd_y + RAIL - 0.3)
    via_point(cell, stripe(cell, mpu["sd"][1], "right", gp, gp), gp, "met1", "met2")
    edge_pin(cell, "rdy", gate_bar(cell, [mpu["gate"][0]], 0))
    gate_bar(cell, [mpu["gate"][1]])

    # MPo rings joined on met1 and taken up to vdd beside xmps
    rings = [terminals["ring"][1] for terminals in mpo_rows]
    rect(cell, "met1", rings[0][0], rings[0][1], rings[-1][2], rings[-1][3])
    strap = max(mpo_right, mps_right + 1.0)
    rect(cell, "met1", rings[-1][0], rings[-1][1], strap + 0.5, rings[-1][3])
    rect(cell, "met1", strap - 0.5, rings[-1][1], strap + 0.5, vdd_y + RAIL - 0.3)
    via_stack(cell, strap - 0.5, vdd_y + 0.3, strap + 0.5, vdd_y + RAIL - 0.3, "met1", "met3")

    # Miller capacitors: Ccp pieces then Ccn pieces, same orientation, bottom plates all on drv
    caps_x = strap + 2.0
    x = caps_x
    for net in ["cp"] * cap_counts["cp"] + ["cn"] * cap_counts["cn"]:
        reference = place(cell, parts["cap"], x, cap_y)
        plate = max((devices.moved(reference, box) for box in devices.boxes(parts["cap"], "met4")),
                    key=lambda box: box[2] - box[0])
        middle = (plate[0] + plate[2]) / 2
        low, high = lanes[net]
        rect(cell, "met4", middle - 0.5, low, middle + 0.5, plate[1] + 0.5)
        via_stack(cell, middle - 0.5, low, middle + 0.5, high, "met3", "met4")
        rect(cell, "met3", 0, low, middle + 0.5, high)
        x += wide("cap") + 1.0
    caps_right = x - 1.0
    rect(cell, "met3", caps_x, cap_y, caps_right, cap_y + tall("cap"))
    for net, (low, high) in lanes.items():
        pin(cell, net, 0, (low + high) / 2 - 0.5, 1.2, (low + high) / 2 + 0.5)

    # drv: bus from the output fingers into the bottom plates, pin on the right edge
    width = devices.snap(caps_right + 2.5)
    via_stack(cell, rows_x, drv_bus[0], caps_x - 0.5, drv_bus[1], "met2", "met3")
    rect(cell, "met3", caps_x - 1.0, drv_bus[0], caps_x + 1.0, drv_bus[1])
    rect(cell, "met3", caps_right - 1.0, drv_bus[0], width, drv_bus[1])
    pin(cell, "drv", width - 2.0, drv_bus[0], width, drv_bus[1])
    via_stack(cell, rows_x, vps_bus[0], mpo_right, vps_bus[1], "met2", "met3")

    # rails
    if cap_y + tall("cap") > vdd_y - 1.2:
        raise ValueError("capacitors overlap the vdd rail")
    pin(cell, "vss", 0, 0, width, RAIL)
    pin(cell, "vdd", 0, vdd_y, width, vdd_y + RAIL)
    return cell


if __name__ == "__main__":
    out = devices.ROOT / "build" / "gds"
    devices.write(classab(), out / "lysbuf_classab.gds")
    devices.write(output(), out / "lysbuf_output.gds")
