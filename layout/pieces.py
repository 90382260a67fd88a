import devices
from devices import moved, pin, place, rect, via_stack

RAIL = 2.0  # supply rail width on met3
RING = dict(guard=1, viagb=100, viagt=100)


# SHARED PIECES

def mos(cell, device, x, y):
    """Place a MOS cell; return its met1 terminals where they landed."""
    reference = place(cell, device, x, y)
    terminals = devices.mos_terminals(device)
    return {name: [moved(reference, box) for box in found] for name, found in terminals.items()}


def tie_gate_source(cell, terminals):
    """Join the left strip, both gate pads and both ring pieces on met1."""
    source = terminals["sd"][0]
    for gate, ring in zip(terminals["gate"], terminals["ring"]):
        low, high = sorted([source[3], ring[1]]) if gate[1] > source[3] else sorted([ring[3], source[1]])
        rect(cell, "met1", source[0], low, source[2], high)
        rect(cell, "met1", source[0], gate[1], gate[2], gate[3])


def ring_to_rail(cell, ring):
    """Stack a ring piece up to the met3 rail it sits under."""
    middle = (ring[1] + ring[3]) / 2
    via_stack(cell, ring[0], middle - 0.2, ring[2], middle + 0.2, "met1", "met3")


def drain_stripe(cell, strip, bus_low, bus_high, width=0.8):
    """Via1 along a drain strip and a met2 stripe from it into a horizontal bus."""
    middle = (strip[0] + strip[2]) / 2
    via_stack(cell, middle - 0.16, strip[1] + 0.2, middle + 0.16, strip[3] - 0.2, "met1", "met2")
    low, high = min(strip[1] + 0.2, bus_low), max(strip[3] - 0.2, bus_high)
    rect(cell, "met2", middle - width / 2, low, middle + width / 2, high)


def row(cell, device, count, x, y, gap=0.4):
    """A row of equal devices, left to right; returns their terminals."""
    x0, _, x1, _ = devices.bbox(device)
    return [mos(cell, device, x + index * (x1 - x0 + gap), y) for index in range(count)]


def nwell_over(cell, device, count, x, y, gap=0.4):
    x0, y0, x1, y1 = devices.bbox(device)
    rect(cell, "nwell", x, y, x + count * (x1 - x0) + (count - 1) * gap, y + y1 - y0)


def ring_offset(device, side):
    """Height from a device's lower edge to the centre of its bottom or top ring piece."""
    ring = devices.mos_terminals(device)["ring"][0 if side == "bottom" else 1]
    return (ring[1] + ring[3]) / 2 - devices.bbox(device)[1]


# CHANNEL ROUTING
# Stubs run on met2 from a terminal straight to its net's met3 track in the next channel.
# A channel is served from one side only, so stubs from two rows never meet in it.


class Channel:
    def __init__(self, y, nets, pins=()):
        self.y, self.nets, self.pins = y, list(nets), set(pins)
        self.xs = {net: [] for net in self.nets}
        self.pitch = 1.3 if pins else 0.8  # 1.3 leaves room for a 1 um pin on a track

    @property
    def top(self):
        return self.y + self.pitch * len(self.nets)

    def track(self, net):
        middle = self.y + self.pitch * (self.nets.index(net) + 0.5)
        return middle - 0.2, middle + 0.2

    def draw(self, cell, width):
        for net, xs in self.xs.items():
            low, high = self.track(net)
            left = 0 if net in self.pins else min(xs) - 0.2
            rect(cell, "met3", left, low, max(xs) + 0.2, high)
            if net in self.pins:
                pin(cell, net, 0, low - 0.3, 1, high + 0.3)


class Rail(Channel):
    def __init__(self, net, y):
        super().__init__(y, [net])

    def track(self, net):
        middle = self.y + RAIL / 2
        return middle - 0.2, middle + 0.2

    def draw(self, cell, width):
        pin(cell, self.nets[0], 0, self.y, width, self.y + RAIL)


def drop(cell, x, low, high, channels, net):
    """A met2 stub from a terminal spanning low..high to the net's track in the first channel that has it."""
    channel = next(channel for channel in channels if net in channel.nets)
    track_low, track_high = channel.track(net)
    rect(cell, "met2", x - 0.16, min(low, track_low), x + 0.16, max(high, track_high))
    via_stack(cell, x - 0.2, track_low, x + 0.2, track_high, "met2", "met3")
    channel.xs[net].append(x)


def ring_tie(cell, ring, channels, net):
    x0, x1 = ring[2] - 0.7, ring[2] - 0.35
    via_stack(cell, x0, ring[1] - 0.1, x1, ring[3] + 0.1, "li", "met2")
    drop(cell, (x0 + x1) / 2, ring[1] - 0.1, ring[3] + 0.1, channels, net)


def wire_mos(cell, device, x, y, nets, below, above, flip=False):
    """Place a single-finger MOS and drop its terminals: left strip and ring to one side,
    right strip and gate to the other (left and ring down unless flipped)."""
    left_net, right_net, gate_net, body_net = nets
    terminals = mos(cell, device, x, y)
    left, right = terminals["sd"]
    near, far = (above, below) if flip else (below, above)

    via_stack(cell, left[0] - 0.09, left[1], left[2], left[3], "met1", "met2")
    drop(cell, left[0] + 0.07, left[1], left[3], near, left_net)
    via_stack(cell, right[0], right[1], right[2] + 0.09, right[3], "met1", "met2")
    drop(cell, right[2] - 0.07, right[1], right[3], far, right_net)

    # gate tab beside the left strip
    gate = terminals["gate"][0 if flip else 1]
    rect(cell, "met1", left[0] - 0.46, gate[1], gate[2], gate[3])
    low = gate[3] - 0.32 if flip else gate[1]
    via_stack(cell, left[0] - 0.46, low, left[0] - 0.14, low + 0.32, "met1", "met2")
    drop(cell, left[0] - 0.3, low, low + 0.32, far, gate_net)

    # The spare gate pad alone is under the met1 minimum area.
    spare = terminals["gate"][1 if flip else 0]
    rect(cell, "met1", spare[0] - 0.08, spare[1], spare[2] + 0.08, spare[3])

    ring_tie(cell, terminals["ring_li"][1 if flip else 0], near, body_net)
    return devices.bbox(device)[2] - devices.bbox(device)[0]


def wire_row(cell, parts, row, x, y, below, above, flip=False, gap=0.4):
    """Place a row of (device, nets) bottom-aligned from x; return its right end."""
    for device, nets in row:
        x += wire_mos(cell, parts[device], x, y, nets, below, above, flip) + gap
    return x - gap


def height(parts, row):
    return max(devices.bbox(parts[device])[3] - devices.bbox(parts[device])[1] for device, _ in row)


def nwell_row(cell, parts, row, x, y, right):
    rect(cell, "nwell", x, y, right, y + height(parts, row))


def wire_resistor(cell, device, x, y, net, channels, vss):
    """Place a resistor segment, drop its lower end to a track and its ring to vss; return both ends."""
    reference = place(cell, device, x, y)
    low_end, high_end = (moved(reference, end) for end in devices.resistor_ends(device))
    via_stack(cell, *low_end, "met1", "met2")
    drop(cell, (low_end[0] + low_end[2]) / 2, low_end[1], low_end[3], channels, net)
    ring_tie(cell, moved(reference, devices.ring_li(device)[0]), [vss], "vss")
    return low_end, high_end


def strap_nets(cell, channels, x, nets=None):
    """Join each net's tracks across channels with a met2 strap at x and right of it; return the next free x."""
    if nets is None:
        nets = dict.fromkeys(net for channel in channels for net in channel.nets)
    for net in nets:
        holding = [channel for channel in channels if net in channel.nets]
        if len(holding) < 2:
            continue
        bottom, top = holding[0].track(net)[0], holding[-1].track(net)[1]
        rect(cell, "met2", x - 0.16, bottom, x + 0.16, top)
        for channel in holding:
            drop(cell, x, bottom, top, [channel], net)
        x += 0.8
    return x


def schematic(name):
    """Kind, w, l and m of every instance in a subcircuit file, by instance name."""
    found = {}
    for line in (devices.ROOT / "circuit" / f"{name}.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            kind = next(word for word in words if word.startswith("sky130_fd_pr__"))
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (kind.removeprefix("sky130_fd_pr__"), float(values["w"]), float(values["l"]),
                               int(values.get("m", 1)))
    return found


def schematic_sizes(name):
    """w and l of every instance in a subcircuit file, by instance name."""
    return {instance: {"w": width, "l": length} for instance, (_, width, length, _) in schematic(name).items()}

