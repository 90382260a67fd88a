import gdstk

import devices
from devices import moved, pin, place, rect, via_stack
from pieces import RAIL, RING, drain_stripe, nwell_over, ring_offset, ring_to_rail, row, tie_gate_source


# LYSBUF_PROTECT

def protect():
    cell = gdstk.Cell("lysbuf_protect")
    parts = devices.generate({
        "drain_down": ("nfet_01v8", dict(w=12, l=0.15, nf=1, **RING)),
        "drain_up": ("pfet_01v8", dict(w=12, l=0.35, nf=1, **RING)),
        "sense_down": ("nfet_01v8", dict(w=2, l=0.15, nf=1, **RING)),
        "sense_up": ("pfet_01v8", dict(w=2, l=0.35, nf=1, **RING)),
        "rprot": ("res_high_po_5p73", dict(w=5.73, l=4.02)),
        "rsense": ("res_high_po_1p41", dict(w=1.41, l=7.47)),
    })
    height = 34.5
    drv_bus = (15.5, 18.5)
    sns_bus = (10.0, 12.0)
    pad_band = (19.4, 24.5)

    # clamp columns
    # Each clamp is its own device in its own guard ring, source, gate and ring tied on met1.
    columns = [("drain_down", "drain_up", drv_bus), ("sense_down", "sense_up", sns_bus)]
    x = 1.5
    extents = []
    for down, up, bus in columns:
        down_y = RAIL / 2 - ring_offset(parts[down], "bottom")
        up_y = height - RAIL / 2 - ring_offset(parts[up], "top")
        lower = row(cell, parts[down], 8, x, down_y)
        upper = row(cell, parts[up], 8, x, up_y)
        nwell_over(cell, parts[up], 8, x, up_y)
        for terminals in lower:
            tie_gate_source(cell, terminals)
            ring_to_rail(cell, terminals["ring"][0])
            drain_stripe(cell, terminals["sd"][1], *bus)
        for terminals in upper:
            tie_gate_source(cell, terminals)
            ring_to_rail(cell, terminals["ring"][1])
            drain_stripe(cell, terminals["sd"][1], *bus)
        right = x + 8 * (devices.bbox(parts[up])[2] - devices.bbox(parts[up])[0] + 0.4)
        rect(cell, "met2", x, bus[0], right, bus[1])
        extents.append((x, right))
        x = right + 1.5

    # resistors, each with its lower end centred on its bus and its ring tied down to vss
    ends = {}
    for name, bus in (("rsense", sns_bus), ("rprot", drv_bus)):
        device = parts[name]
        bottom_end = devices.resistor_ends(device)[0]
        y = sum(bus) / 2 - (bottom_end[1] + bottom_end[3]) / 2 + devices.bbox(device)[1]
        reference = place(cell, device, x, y)
        ends[name] = [moved(reference, end) for end in devices.resistor_ends(device)]
        ring = moved(reference, devices.ring_li(device)[0])
        middle = (ring[0] + ring[2]) / 2
        via_stack(cell, ring[0] + 0.5, ring[1] - 0.1, ring[2] - 0.5, ring[3] + 0.1, "li", "met1")
        rect(cell, "met1", middle - 0.5, RAIL / 2 - 0.2, middle + 0.5, ring[3])
        via_stack(cell, middle - 0.5, RAIL / 2 - 0.2, middle + 0.5, RAIL / 2 + 0.2, "met1", "met3")
        x += devices.bbox(device)[2] - devices.bbox(device)[0] + 1.5
    width = devices.snap(x)
    sense_bottom, sense_top = ends["rsense"]
    protect_bottom, protect_top = ends["rprot"]

    # drv: bus, met3 to Rprot and the pin
    drain_left, drain_right = extents[0]
    via_stack(cell, drain_left, drv_bus[0], drain_right, drv_bus[1], "met2", "met3")
    via_stack(cell, *protect_bottom, "met1", "met3")
    rect(cell, "met3", 0, drv_bus[0], protect_bottom[2], drv_bus[1])
    pin(cell, "drv", 0, drv_bus[0], 2, drv_bus[1])

    # sns: bus to Rsense, met3 to the pin
    sense_left, sense_right = extents[1]
    via_stack(cell, *sense_bottom, "met1", "met2")
    rect(cell, "met2", sense_right, sns_bus[0], sense_bottom[2], sns_bus[1])
    via_stack(cell, sense_left, sns_bus[0], sense_right, sns_bus[1], "met2", "met3")
    rect(cell, "met3", sense_left, sns_bus[0], width, sns_bus[1])
    pin(cell, "sns", width - 2, sns_bus[0], width, sns_bus[1])

    # pad: both resistor tops on one wide met3 plate
    via_stack(cell, *sense_top, "met1", "met3")
    via_stack(cell, *protect_top, "met1", "met3")
    rect(cell, "met3", sense_top[0], min(pad_band[0], sense_top[1]), width, pad_band[1])
    pin(cell, "pad", width - 2, pad_band[0], width, pad_band[1])

    # rails
    pin(cell, "vss", 0, 0, width, RAIL)
    pin(cell, "vdd", 0, height - RAIL, width, height)
    return cell
