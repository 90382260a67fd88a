import gdstk

import devices
from pieces import schematic_sizes
from devices import pin, rect, via_stack
from pieces import RAIL, Rail, drop, mos, ring_tie, strap_nets, wire_mos


# LYSBUF_INPUT
# Rows, bottom up: summing mirror and its cascodes, NMOS pair and switch mirror, PMOS pair between
# the tail and the PMOS cascodes, top sources with the R12 adder and the diode of their gate.

UNIT_GAP = 0.4   # between units of a group
GROUP_GAP = 1.0  # between groups in one well
WELL_GAP = 2.0   # between n-wells on different nets (nwell.2a is 1.27)
LEFT = 2.0       # room for the left pins
DUMMY = None
NPAIR_UNITS = 8  # units in each NMOS pair device


class Channel:
    """Horizontal met3 tracks between two rows, served from one side only. Pin tracks are 1.3 apart,
    other tracks 0.8; pins sit on the left or right edge of the block."""

    def __init__(self, nets, left=(), right=()):
        self.nets, self.left, self.right = list(nets), set(left), set(right)
        self.xs = {net: [] for net in self.nets}
        self.y = None

    def pitch(self, net):
        return 1.3 if net in self.left | self.right else 0.8

    @property
    def height(self):
        return sum(self.pitch(net) for net in self.nets)

    @property
    def top(self):
        return self.y + self.height

    def track(self, net):
        index = self.nets.index(net)
        middle = self.y + sum(self.pitch(other) for other in self.nets[:index]) + self.pitch(net) / 2
        return middle - 0.2, middle + 0.2

    def draw(self, cell, width):
        for net, xs in self.xs.items():
            if not xs and net not in self.left | self.right:
                raise ValueError(f"track {net} has nothing on it")
            low, high = self.track(net)
            left = 0 if net in self.left else min(xs) - 0.2
            right = width if net in self.right else max(xs) + 0.2
            rect(cell, "met3", left, low, right, high)
            if net in self.left:
                pin(cell, net, 0, low - 0.3, 1, high + 0.3)
            if net in self.right:
                pin(cell, net, width - 1, low - 0.3, width, high + 0.3)


def wire_dummy(cell, device, x, y, net, near, flip=False):
    """A shorted dummy: both strips and both gate pads joined on met1, the left strip and the ring
    dropped to the body net on the near side."""
    terminals = mos(cell, device, x, y)
    left, right = terminals["sd"]
    low_gate, high_gate = terminals["gate"]
    rect(cell, "met1", left[0], left[3] - 0.2, right[2], high_gate[3])
    rect(cell, "met1", left[0], low_gate[1], right[2], left[1] + 0.2)
    via_stack(cell, left[0] - 0.09, left[1], left[2], left[3], "met1", "met2")
    drop(cell, left[0] + 0.07, left[1], left[3], near, net)
    ring_tie(cell, terminals["ring_li"][1 if flip else 0], near, net)
    return devices.bbox(device)[2] - devices.bbox(device)[0]


def common_centroid(half, middle=""):
    """A row mirror-symmetric about its middle: every device's centroid lands in the middle."""
    return list(half) + list(middle) + list(half)[::-1]


def input_block():
    cell = gdstk.Cell("lysbuf_input")
    size = schematic_sizes("lysbuf_input")
    kinds = {}

    def unit(instance, kind, count):
        """The unit cell of an instance split into count equal parallel units."""
        w, l = size[instance]["w"] / count, size[instance]["l"]
        key = f"{kind}_w{w:g}_l{l:g}"
        kinds[key] = (kind, dict(w=w, l=l, nf=1, guard=1))
        return key

    # UNITS
    top = unit("xmp3", "pfet_01v8", 4)
    for instance, count in (("xmp4", 4), ("xmp9", 6), ("xmp10", 3), ("xmp11", 3), ("xmdpr", 2)):
        if unit(instance, "pfet_01v8", count) != top:
            raise ValueError(f"{instance} is not {count} units of xmp3's unit")
    ppair = unit("xmp1", "pfet_01v8_lvt", 8)
    for instance in ("xmp2", "xmpt"):
        if unit(instance, "pfet_01v8_lvt", 8) != ppair:
            raise ValueError(f"{instance} is not 8 units of xmp1's unit")
    switch = unit("xmsw", "pfet_01v8_lvt", 2)
    pcasc = unit("xmp5", "pfet_01v8_lvt", 4)
    if unit("xmp6", "pfet_01v8_lvt", 4) != pcasc:
        raise ValueError("xmp5 and xmp6 differ")
    ucp = unit("xmucp", "pfet_01v8", 2)
    ucp1 = unit("xmucp1", "pfet_01v8", 1)
    upa = unit("xmupa", "pfet_01v8", 1)
    hold_p = unit("xmhp1", "pfet_01v8", 1)
    hold_n = unit("xmhn1", "nfet_01v8", 1)
    for instance in ("xmhp2", "xmhp3", "xmhp4"):
        if unit(instance, "pfet_01v8", 1) != hold_p:
            raise ValueError(f"{instance} differs from xmhp1")
    for instance in ("xmhn2", "xmhn3", "xmhn4"):
        if unit(instance, "nfet_01v8", 1) != hold_n:
            raise ValueError(f"{instance} differs from xmhn1")
    if unit("xmuwp", "pfet_01v8", 1) != upa or unit("xmwt", "pfet_01v8_lvt", 4) != ppair:
        raise ValueError("xmuwp is not xmupa's unit, or xmwt not four units of the tail")
    well_replica = unit("xmws", "pfet_01v8_lvt", 1)

    npair = unit("xmn1", "nfet_01v8_lvt", NPAIR_UNITS)
    if unit("xmn2", "nfet_01v8_lvt", NPAIR_UNITS) != npair:
        raise ValueError("xmn1 and xmn2 differ")
    swm = unit("xmn3", "nfet_01v8", 8)
    for instance in ("xmn4", "xmn9"):
        if unit(instance, "nfet_01v8", 6) != swm:
            raise ValueError(f"{instance} is not 6 units of xmn3's unit")
    floor = unit("xmpf", "pfet_01v8_lvt", 1)
    summ = unit("xmn5", "nfet_01v8", 8)
    if unit("xmn6", "nfet_01v8", 8) != summ:
        raise ValueError("xmn5 and xmn6 differ")
    ncasc = unit("xmn7", "nfet_01v8", 4)
    if unit("xmn8", "nfet_01v8", 4) != ncasc:
        raise ValueError("xmn7 and xmn8 differ")
    dcn = unit("xmdcn", "nfet_01v8", 2)
    small = unit("xmdcn1", "nfet_01v8", 1)
    for instance in ("xmdna", "xmdsw", "xmwe"):
        if unit(instance, "nfet_01v8", 1) != small:
            raise ValueError(f"{instance} differs from xmdcn1")
    sink = unit("xmbpr", "nfet_01v8", 1)
    start = unit("xmsu1", "nfet_01v8", 1)
    if unit("xmsu2", "nfet_01v8", 1) != start:
        raise ValueError("xmsu1 and xmsu2 differ")
    start_sink = unit("xmsu3", "nfet_01v8", 1)
    parts = devices.generate(kinds)

    # ROWS
    # A row is groups of units; a unit is (cell, (left strip, right strip, gate, body)) or
    # (cell, DUMMY, body). Left strip and ring drop to the near side, right strip and gate to the far.
    def dummy(key, body):
        return (key, DUMMY, body)

    def matched(key, order, nets, body):
        """Units in the order given, "-" a dummy, with a dummy at each end."""
        units = [dummy(key, body) if name == "-" else (key, nets[name]) for name in order]
        return [dummy(key, body)] + units + [dummy(key, body)]

    # top sources, R12 adder and vbpr diode, drains below: A xmp3, B xmp4, C xmp9, D xmp10, E xmp11, F xmdpr
    # xmp10 and xmp11 have three units each, so the row has a dummy in its middle and they trade sides
    # next to it (D at -1, -2, +3 and E at +1, +2, -3): every centroid is still the row's middle.
    family = {"A": ("vdd", "cp1", "vbpr", "vdd"), "B": ("vdd", "cp", "vbpr", "vdd"),
              "C": ("vdd", "addp", "addp", "vdd"), "D": ("vdd", "cp1", "addp", "vdd"),
              "E": ("vdd", "cp", "addp", "vdd"), "F": ("vdd", "vbpr", "vbpr", "vdd")}
    row_pe = [("vdd", matched(top, "CABCFBCAEDD-EEDACBFCBAC", family, "vdd"))]

    # PMOS tail hold, four in series from vdd
    hold_pc = [("vdd", [(hold_p, nets) for nets in (("vdd", "hp3", "rdy", "vdd"), ("hp2", "hp3", "rdy", "vdd"),
                                                    ("hp2", "hp1", "rdy", "vdd"), ("tailp", "hp1", "rdy", "vdd"))])]
    row_pc = [
        # tail, the switch mirror's floor source and the wells' source, all on vbp
        ("vdd", [(ppair, ("vdd", "tailp", "vbp", "vdd"))] * 8 + [(floor, ("vdd", "swd", "vbp", "vdd"))]
         + [(ppair, ("vdd", "wellp", "vbp", "vdd"))] * 4),
        # the pair and the switch replica that sets their well
        ("wellp", matched(ppair, common_centroid("ABBAABBA"),
                          {"A": ("tailp", "cn", "inp", "wellp"), "B": ("tailp", "cn1", "inn", "wellp")}, "wellp")
         + [(well_replica, ("wellp", "wellr", "vsw", "wellp"))]),
        ("tailp", [(switch, ("tailp", "swd", "vsw", "tailp"))] * 2),
        ("vdd", matched(pcasc, common_centroid("ABBA"),
                        {"A": ("cp1", "pa", "vbpc", "vdd"), "B": ("cp", "gp", "vbpc", "vdd")}, "vdd")
         + [(ucp, ("vdd", "cp", "en", "vdd"))] * 2
         + [(ucp1, ("vdd", "cp1", "en", "vdd")), (upa, ("vdd", "pa", "en", "vdd")),
            (upa, ("vdd", "wellp", "en", "vdd"))]),
    ]

    row_nb = [
        (None, matched(npair, common_centroid("ABBAABBA"),
                       {"A": ("tailn", "cp", "inp", "vss"), "B": ("tailn", "cp1", "inn", "vss")}, "vss")),
        # eight diode units of xmn3 with six each of xmn9 and xmn4, mirrored about the middle
        (None, matched(swm, common_centroid("CABACBACBA", ""),
                       {"A": ("vss", "swd", "swd", "vss"), "B": ("vss", "addp", "swd", "vss"),
                        "C": ("vss", "tailn", "swd", "vss")}, "vss")),
    ]

    # NMOS tail hold, four in series to vss
    hold_na = [(None, [(hold_n, nets) for nets in (("hn1", "tailn", "enb", "vss"), ("hn1", "hn2", "enb", "vss"),
                                                   ("hn3", "hn2", "enb", "vss"), ("hn3", "vss", "enb", "vss"))])]
    row_na = [
        (None, matched(summ, common_centroid("ABBAABBA"),
                       {"A": ("vss", "cn1", "na", "vss"), "B": ("vss", "cn", "na", "vss")}, "vss")),
        (None, matched(ncasc, common_centroid("ABBA"),
                       {"A": ("cn1", "na", "vbnc", "vss"), "B": ("cn", "gn", "vbnc", "vss")}, "vss")),
        # power-down pulls, xmbpr and the start-up sinks
        (None, [(dcn, ("vss", "cn", "enbi", "vss"))] * 2
         + [(small, ("vss", net, "enbi", "vss")) for net in ("cn1", "na", "swd")]
         + [(small, ("vss", "wellr", "vbnc", "vss"))]
         + [(sink, ("vss", "vbpr", "vbnc", "vss"))]
         + [(start, ("startn", "vbpr", "enb", "vss")), (start, ("startn", "addp", "enb", "vss")),
            (start_sink, ("startn", "vss", "en", "vss"))]),
    ]

    # CHANNELS AND ROWS, BOTTOM UP
    gap = 0.8
    vss = Rail("vss", 0)
    vdd = None  # placed once the heights are known
    ch_a = Channel(["cn1", "cn", "startn", "hn1", "hn3"], right=["cn"])
    ch_b = Channel(["gn", "na", "vbnc", "cn", "cn1", "swd", "enb", "enbi", "vbpr", "addp", "en", "vss", "tailn", "hn2",
                    "wellr"], left=["vbnc", "enb", "enbi"], right=["na", "gn"])
    ch_c = Channel(["vss", "tailn"])
    ch_d = Channel(["tailn", "addp", "cp", "cp1", "swd", "inp", "inn"], left=["inp", "inn"])
    ch_e = Channel(["vsw", "inp", "inn", "vbpc", "cn", "cn1", "swd", "en", "pa", "gp", "vbp", "wellp", "wellr", "cp",
                    "cp1", "tailp", "rdy", "hp1", "hp3"], left=["vsw", "vbpc", "en", "rdy"], right=["pa", "gp"])
    ch_f = Channel(["vdd", "cp", "cp1", "tailp", "hp2", "wellp"])
    ch_i = Channel(["vbp", "cp", "cp1", "addp", "vbpr"], left=["vbp"], right=["cp"])

    def height(row):
        return max(devices.bbox(parts[key])[3] - devices.bbox(parts[key])[1]
                   for _, units in row for key, *_ in units)

    y = RAIL + gap
    ch_a.y = y
    na_y = ch_a.top + gap
    ch_b.y = na_y + height(row_na) + gap
    ch_c.y = ch_b.top + gap
    nb_y = ch_c.top + gap
    ch_d.y = nb_y + height(row_nb) + gap
    ch_e.y = ch_d.top + gap
    pc_y = ch_e.top + gap
    ch_f.y = pc_y + height(row_pc) + gap
    ch_i.y = ch_f.top + gap
    pe_y = ch_i.top + gap
    vdd = Rail("vdd", pe_y + height(row_pe) + gap)
    channels = [vss, ch_a, ch_b, ch_c, ch_d, ch_e, ch_f, ch_i, vdd]

    def draw_row(row, y, below, above, flip, x=LEFT):
        """Left strips and rings go to the near side (below, or above when flipped)."""
        near = above if flip else below
        previous = "start"
        for well, units in row:
            if previous != "start":
                x += WELL_GAP if (well or previous) else GROUP_GAP
            start = x
            for key, nets, *body in units:
                device = parts[key]
                if nets is DUMMY:
                    x += wire_dummy(cell, device, x, y, body[0], near, flip) + UNIT_GAP
                else:
                    x += wire_mos(cell, device, x, y, nets, below, above, flip) + UNIT_GAP
            x -= UNIT_GAP
            if well:
                top_edge = max(devices.bbox(parts[key])[3] - devices.bbox(parts[key])[1] for key, *_ in units)
                rect(cell, "nwell", start, y, x, y + top_edge)
            previous = well
        return x

    # Every row starts right of the holds, so the rows keep their alignment and only the left-hand
    # pins' tracks grow.
    rows_x = max(draw_row(hold_na, na_y, [ch_a, vss], [ch_b], flip=False),
                draw_row(hold_pc, pc_y, [ch_e], [ch_f], flip=True)) + WELL_GAP
    rights = [
        draw_row(row_na, na_y, [ch_a, vss], [ch_b], flip=False, x=rows_x),
        draw_row(row_nb, nb_y, [ch_c], [ch_d], flip=False, x=rows_x),
        draw_row(row_pc, pc_y, [ch_e], [ch_f], flip=True, x=rows_x),
        draw_row(row_pe, pe_y, [ch_i], [vdd], flip=True, x=rows_x),
    ]

    # STRAPS joining a net's tracks across channels
    x = max(rights) + 1.0
    x = strap_nets(cell, channels, x, ["vss", "cn", "cn1", "swd", "inp", "inn", "vbp", "cp", "cp1", "addp", "tailn",
                                       "tailp", "vbpr", "en", "wellp", "wellr", "vdd"])

    width = devices.snap(x + 1.5)
    for channel in channels:
        channel.draw(cell, width)
    return cell

