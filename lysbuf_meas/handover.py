import re
import sys
from pathlib import Path

import numpy as np

from . import loop
from .loop import SPLIT, SWEEP, TOP, LoopError, element, logical_lines, read_cells, words
from .measure import MeasureError
from .raw import RawError, read_vectors

# Nets by the flat extraction's names. The schematic is flattened to the same names, an instance's
# own net taking the instance name as a prefix (addp of xin becomes xin_addp).
TAIL_P, TAIL_N = "xin_tailp", "xin_tailn"
SWITCH_GATE, SWITCH_DRAIN = "vsw", "xin_swd"
ADDER = "xin_addp"
FOLDING_P = ("cp", "xin_cp1")
MIRROR = "na"
TOP_SOURCE_GATE = "xin_vbpr"
TAIL_GATE = "vbp"
SUPPLY, GROUND = "vdd", "vss"
PREFIX = "probe"      # nets and elements that the probes add
CHECKED = ("pad", "drv", "cp", "xin_cp1", "cn", "xin_cn1", "gp", "gn", "na", "pa")
POINT_TOLERANCE = 1e-3   # V


class ProbeError(LoopError):
    pass


# FLATTENING

NODES = {"r": 2, "c": 2, "l": 2, "d": 2}


def cell_body(lines, cell):
    """Indices of a cell's lines up to its .ends, refusing what flattening would lose."""
    body = []
    for index in range(cell.header + 1, len(lines)):
        tokens = words(lines[index])
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".ends":
            return body
        if tokens[0].startswith("."):
            raise ProbeError(f"{cell.name} holds a {tokens[0]} line, which a flat copy cannot keep")
        body.append(index)
    raise ProbeError(f"{cell.name} has no .ends")


def node_places(tokens, kind):
    letter = tokens[0][0].lower()
    if letter == "x":
        plain = [place for place, token in enumerate(tokens)
                 if place > 0 and "=" not in token and token.lower() != "params:"]
        return plain[:-1]
    if kind == "mos":
        return [1, 2, 3, 4]
    if letter in NODES:
        return list(range(1, 1 + NODES[letter]))
    raise ProbeError(f"cannot flatten {tokens[0]}: no rule for its nodes")


def flatten(text, top=TOP):
    """The netlist with every instance of its own subcircuits inside the top cell expanded in place.

    A net inside an instance becomes instance_net and an element name_instance, as in Magic's
    extraction, so that the probes find the same nets in the schematic and in the extraction."""
    lines = logical_lines(text)
    cells = read_cells(lines)
    if top not in cells:
        raise ProbeError(f"the netlist has no subcircuit {top}")

    def expand(name, mapping, prefix, depth):
        if depth > 20:
            raise ProbeError(f"subcircuits nest deeper than 20 levels at {name}")
        if prefix and any(token.lower() == "params:" or "=" in token
                          for token in words(lines[cells[name].header])[2:]):
            raise ProbeError(f"{name} takes parameters, which a flat copy cannot keep")
        out = []
        for index in cell_body(lines, cells[name]):
            tokens = words(lines[index])
            kind, _, model = element(tokens, cells)
            if not prefix and kind != "instance":
                out.append(tokens)
                continue
            places = node_places(tokens, kind)
            renamed = list(tokens)
            for place in places:
                node = tokens[place].lower()
                if node in mapping:
                    renamed[place] = mapping[node]
                elif node in ("0", "gnd"):
                    renamed[place] = node
                else:
                    renamed[place] = f"{prefix}_{node}" if prefix else node
            if prefix:
                renamed[0] = f"{tokens[0]}_{prefix}"
            if kind == "instance":
                inner = dict(zip(cells[model].ports, (renamed[place] for place in places)))
                name_inner = tokens[0].lower()
                out += expand(model, inner, f"{prefix}_{name_inner}" if prefix else name_inner, depth + 1)
            else:
                out.append(renamed)
        return out

    cell = cells[top]
    body = expand(top, {port: port for port in cell.ports}, "", 0)
    end = cell.header + 1
    while not words(lines[end]) or words(lines[end])[0].lower() != ".ends":
        end += 1
    before = [line for index, line in enumerate(lines) if index < cell.header or index > end]
    return Flat(before, words(lines[cell.header]), body, cell.ports)


class Device:
    def __init__(self, index, tokens, polarity):
        self.index = index
        self.name = tokens[0]
        self.polarity = polarity
        self.drain, self.gate, self.source, self.body = (token.lower() for token in tokens[1:5])

    @property
    def ends(self):
        return (self.drain, self.source)


class Flat:
    def __init__(self, before, header, elements, ports):
        self.before = before
        self.header = header
        self.elements = elements
        self.ports = ports
        self.nets = {token.lower() for tokens in elements for token in tokens[1:]}

    def text(self, elements=None):
        body = [" ".join(tokens) for tokens in (self.elements if elements is None else elements) if tokens]
        return "\n".join(self.before + [" ".join(self.header)] + body + [f".ends {TOP}", ""])

    def devices(self):
        found = []
        for index, tokens in enumerate(self.elements):
            letter = tokens[0][0].lower()
            if letter not in "xm" or len(tokens) < 6:
                continue
            model = tokens[5].lower() if letter == "m" else \
                [token for token in tokens[1:] if "=" not in token][-1].lower()
            if letter == "x" and len([token for token in tokens[1:] if "=" not in token]) != 5:
                continue
            if re.search(r"pfet|pmos", model):
                found.append(Device(index, tokens, "p"))
            elif re.search(r"nfet|nmos", model):
                found.append(Device(index, tokens, "n"))
        return found

    def select(self, what, polarity, gate, end=None, away=None, ends_in=None):
        """MOS devices by their nets: the gate's net, a net on either end of the channel, a net on
        neither end, and a set of nets that the other end must be in. Fails when none fits."""
        found = []
        for device in self.devices():
            if device.polarity != polarity or device.gate != gate:
                continue
            if end is not None and end not in device.ends:
                continue
            if away is not None and away in device.ends:
                continue
            if ends_in is not None:
                others = [net for net in device.ends if net != end] or [end]
                if others[0] not in ends_in:
                    continue
            found.append(device)
        if not found:
            raise ProbeError(f"no {what} found: no {'PMOS' if polarity == 'p' else 'NMOS'} with its gate on {gate}"
                             + (f" and an end on {end}" if end else "")
                             + (f", none on {away}" if away else "")
                             + (f", the other end on {' or '.join(ends_in)}" if ends_in else ""))
        return found

    def fresh(self, stem):
        name = f"{PREFIX}_{stem}"
        if name in self.nets:
            raise ProbeError(f"the netlist already has a net {name}")
        return name


def other_end(device, net):
    if device.drain == net:
        return device.source
    if device.source == net:
        return device.drain
    raise ProbeError(f"{device.name} has no end on {net}")


def moved_end(tokens, net, new):
    """The element with the channel end on net moved to new."""
    changed = list(tokens)
    for place in (1, 3):
        if changed[place].lower() == net:
            changed[place] = new
            return changed
    raise ProbeError(f"{tokens[0]} has no end on {net}")


# OPERATING POINT

class Meter:
    """A zero-volt source between net and the channel ends of devices that sat on it."""

    def __init__(self, devices, net):
        self.devices = tuple(sorted(devices, key=lambda device: device.index))
        self.net = net
        self.key = (tuple(device.index for device in self.devices), net)

    def insert(self, flat, elements, label):
        """Moves the ends into a net of their own behind a source, in place; returns the source's name."""
        inner = flat.fresh(f"meter_{label}")
        for device in self.devices:
            elements[device.index] = moved_end(elements[device.index], self.net, inner)
        source = f"v{PREFIX}_meter_{label}"
        elements.append([source, inner, self.net, "0"])
        return source


class Point:
    """What the probes read from the operating point: meters' currents and nets' voltages."""

    def __init__(self):
        self.meters = {}
        self.nets = []
        self.values = {}

    def current(self, meter):
        self.meters.setdefault(meter.key, meter)
        return lambda: self.values[("i",) + meter.key]

    def voltage(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return lambda: self.values[("v", net)]


def probe_name(flat, net):
    """ngspice's name of a net inside the deck's instance of the top cell."""
    deck = dict(zip(flat.ports, ["in", "en", "pad", "vdd", "0", *SPLIT]))
    if net in deck:
        return None if deck[net] == "0" else f"v({deck[net]})"
    return f"v(xdut.{net})"


def read_point(folder, header, text, start, vectors):
    """Values of vectors (key to ngspice name) at the operating point of the netlist text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "operating.spice").write_text(text)
    lines = loop.follower("lysbuf operating point of the split loop", header, "operating.spice", start)
    lines += [".control", "set num_threads=1", "op", f"write operating.raw {' '.join(vectors.values())}",
              ".endc", ".end", ""]
    loop.simulate(folder, "operating", "\n".join(lines))
    found = read_vectors(folder / "operating.raw", list(vectors.values()))
    values = {}
    for key, name in vectors.items():
        value = np.real(found[name.lower()])
        if value.size != 1 or not np.isfinite(value[0]):
            raise ProbeError(f"{folder / 'operating.raw'}: {name} is not one finite value")
        values[key] = float(value[0])
    return values


def net_vectors(flat, nets):
    vectors = {}
    for net in nets:
        name = probe_name(flat, net)
        if name is not None:
            vectors[("v", net)] = name
    return vectors


def operating_point(folder, header, flat, point, start):
    """Fills point with the meters' currents and the nets' voltages of the split copy."""
    elements = [list(tokens) for tokens in flat.elements]
    sources = {key: meter.insert(flat, elements, str(number))
               for number, (key, meter) in enumerate(point.meters.items(), 1)}
    vectors = {("i",) + key: f"i(v.xdut.{source})" for key, source in sources.items()}
    vectors.update(net_vectors(flat, point.nets))
    point.values.update({("v", net): 0.0 for net in point.nets})
    point.values.update(read_point(folder, header, flat.text(elements), start, vectors))


def check_point(folder, header, flat, text, start, point, name):
    """Fails when a probe that should keep the operating point has moved a checked net."""
    vectors = net_vectors(flat, [net for net in CHECKED if net in flat.nets])
    found = read_point(folder, header, text, start, vectors)
    for key, value in found.items():
        if abs(value - point.values[key]) > POINT_TOLERANCE:
            raise ProbeError(f"{name}: {key[1]} moved from {point.values[key]:.6g} V to {value:.6g} V, "
                             "so the probe changed the operating point")


# PROBES
# Each probe selects its devices when the case is set up, so a missing net fails before any
# simulation, and returns an edit that runs once the operating point is known. An edit changes a
# copy of the elements in place, leaving None where it removes one so that indices hold, and
# returns the number of devices that it changed.

def current_source(flat, point, devices, net, label):
    """Devices between net and one other net replaced by a DC source of their operating current."""
    others = {other_end(device, net) for device in devices}
    if len(others) != 1:
        raise ProbeError(f"the {label} devices connect {net} to more than one net ({', '.join(sorted(others))})")
    other = others.pop()
    current = point.current(Meter(devices, net))

    def edit(elements):
        for device in devices:
            elements[device.index] = None
        elements.append([f"i{PREFIX}_{label}", other, net, f"dc {current():.9g}"])
        return len(devices)
    return edit


def held_gates(flat, point, devices, label):
    """Devices' gates moved to a net held at their gate's operating voltage."""
    gates = {device.gate for device in devices}
    if len(gates) != 1:
        raise ProbeError(f"the {label} devices have gates on more than one net")
    voltage = point.voltage(gates.pop())
    held = flat.fresh(f"{label}_held")

    def edit(elements):
        for device in devices:
            elements[device.index][2] = held
        elements.append([f"v{PREFIX}_{label}_held", held, "0", f"dc {voltage():.9g}"])
        return len(devices)
    return edit


def gates_to(devices, net):
    def edit(elements):
        for device in devices:
            elements[device.index][2] = net
        return len(devices)
    return edit


def together(*edits):
    return lambda elements: sum(edit(elements) for edit in edits)


def buffered(flat, net, label, what):
    """Every gate on net moved to a net that an ideal unity-gain buffer drives from it, so that
    net keeps only its drains and wiring and its pole leaves the loop."""
    devices = [device for device in flat.devices() if device.gate == net]
    if not devices:
        raise ProbeError(f"no {what} found: no MOS gate on {net}")
    driven = flat.fresh(f"{label}_buffer")

    def edit(elements):
        for device in devices:
            elements[device.index][2] = driven
        elements.append([f"e{PREFIX}_{label}", driven, "0", net, "0", "1"])
        return len(devices)
    return edit


def switch_dc(flat, point):
    devices = flat.select("current switch", "p", SWITCH_GATE, end=TAIL_P)
    return current_source(flat, point, devices, SWITCH_DRAIN, "switch")


def adder_buffered(flat, point):
    return buffered(flat, ADDER, "adder", "adder")


def switch_mirror_buffered(flat, point):
    return buffered(flat, SWITCH_DRAIN, "switchmirror", "switch mirror")


def mirror_buffered(flat, point):
    return buffered(flat, MIRROR, "mirror", "summing mirror")


def top_sources_dc(flat, point):
    return together(*(current_source(flat, point, flat.select(f"top source on {net}", "p", TOP_SOURCE_GATE, end=net),
                                     net, f"top{place}")
                      for place, net in enumerate(FOLDING_P)))


def nmos_branch(flat):
    return (flat.select("NMOS tail", "n", SWITCH_DRAIN, end=TAIL_N),
            flat.select("adder input", "n", SWITCH_DRAIN, end=ADDER))


def pmos_tail_off(flat, point):
    """The PMOS tail off, and with it the switch, while the NMOS tail and the adder keep their
    operating currents from DC sources, so the NMOS pair runs alone at its own operating point."""
    tail, adder = nmos_branch(flat)
    return together(gates_to(flat.select("PMOS tail", "p", TAIL_GATE, end=TAIL_P), SUPPLY),
                    current_source(flat, point, tail, TAIL_N, "ntail"),
                    current_source(flat, point, adder, ADDER, "adder"))


def nmos_tail_off(flat, point):
    """The NMOS tail, the floor and the adder that returns them off, so the PMOS pair and the
    switch run alone."""
    tail, adder = nmos_branch(flat)
    return together(gates_to(tail + adder, GROUND),
                    gates_to(flat.select("switch mirror floor", "p", TAIL_GATE, end=SWITCH_DRAIN), SUPPLY))


def pair_held(polarity, label):
    def probe(flat, point):
        return held_gates(flat, point, flat.select(f"{label} sense side", polarity, SPLIT[1]), label)
    return probe


class Case:
    def __init__(self, name, probe, keeps_point, what):
        self.name = name
        self.probe = probe
        self.keeps_point = keeps_point   # a probe that holds currents must leave the bias as it was
        self.what = what


CASES = [
    Case("plain", None, True, "the split copy alone"),
    Case("switch_dc", switch_dc, True, "current switch replaced by a DC source of its operating current"),
    Case("adder_buffered", adder_buffered, True, "gates on addp driven from it by an ideal buffer"),
    Case("switch_mirror_buffered", switch_mirror_buffered, True, "gates on swd driven from it by an ideal buffer"),
    Case("mirror_buffered", mirror_buffered, True, "gates on na driven from it by an ideal buffer"),
    Case("top_sources_dc", top_sources_dc, True, "top sources on cp and cp1 replaced by DC sources"),
    Case("pmos_tail_off", pmos_tail_off, False, "PMOS tail off, NMOS tail and adder input held by DC sources"),
    Case("nmos_tail_off", nmos_tail_off, False, "NMOS tail, adder input and switch mirror floor off"),
    Case("pmos_held", pair_held("p", "pmos"), True, "PMOS pair's sense-side gates held at their operating voltage"),
    Case("nmos_held", pair_held("n", "nmos"), True, "NMOS pair's sense-side gates held at their operating voltage"),
]


# LOOP PHASE

def phase_at(frequency, loop_gain, at):
    frequency = np.real(np.asarray(frequency)).astype(float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ProbeError(f"{at:g} Hz lies outside the record")
    phase = np.degrees(np.unwrap(np.angle(np.asarray(loop_gain, dtype=complex))))
    return float(np.interp(np.log10(at), np.log10(frequency), phase))


def case_figures(name, frequency, loop_gain, reference):
    found = loop.margins(frequency, loop_gain)
    crossover = found["crossover"]
    return [f"{name}_phase_margin_deg = {found['phase_margin']:.2f}",
            f"{name}_gain_margin_db = {found['gain_margin']:.2f}",
            f"{name}_crossover_mhz = {crossover / 1e6:.4g}",
            f"{name}_phase_deg = {phase_at(frequency, loop_gain, crossover):.2f}",
            f"{name}_phase_at_plain_deg = {phase_at(frequency, loop_gain, reference):.2f}"]


def read_case(folder):
    return loop.injected_loop(folder, "loop")


def figures(folder, names):
    """Figures of each case from its records in folder/NAME, the plain case first."""
    if not names or names[0] != "plain":
        raise ProbeError("the plain case must come first")
    frequency, plain = read_case(folder / "plain")
    reference = loop.margins(frequency, plain)["crossover"]
    lines = case_figures("plain", frequency, plain, reference)
    for name in names[1:]:
        frequency, loop_gain = read_case(folder / name)
        # A probe can take the loop's gain or phase out of the sweep, which is a finding, not a fault
        try:
            lines += case_figures(name, frequency, loop_gain, reference)
        except LoopError as error:
            lines.append(f"# {name}: {error}")
    return lines


# MAIN

def edited(flat, edit, name):
    """The netlist text with one probe's edit, which must change something."""
    elements = [list(tokens) for tokens in flat.elements]
    count = edit(elements)
    text = flat.text(elements)
    if count == 0 or text == flat.text():
        raise ProbeError(f"{name}: the edit changed nothing")
    return text, count


def measure(folder, header, netlist, vdd, level, cases=CASES):
    header = Path(header).resolve()
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ProbeError(f"{netlist}: cannot read ({error.strerror})") from None
    split, moved = loop.split_netlist(text)
    flat = flatten(split)
    point = Point()
    edits = {case.name: case.probe(flat, point) for case in cases if case.probe is not None}
    for net in CHECKED:
        if net in flat.nets:
            point.voltage(net)
    start = level * vdd
    operating_point(folder / "operating", header, flat, point, start)

    notes = [f"# moved {moved} gates from {SPLIT[0]}"]
    for case in cases:
        folder_case = folder / case.name
        if case.probe is None:
            text, count = flat.text(), 0
        else:
            text, count = edited(flat, edits[case.name], case.name)
            if case.keeps_point:
                check_point(folder_case, header, flat, text, start, point, case.name)
        folder_case.mkdir(parents=True, exist_ok=True)
        (folder_case / "netlist.spice").write_text(text)
        runs = [("loop", start, SWEEP)]
        loop.simulate(folder_case, "loop", loop.injection_deck(header, "netlist.spice", start, runs, closed=False))
        notes.append(f"# {case.name}: {case.what}" + (f", {count} devices" if count else ""))
    return notes + figures(folder, [case.name for case in cases])


def main():
    try:
        lines = measure(*loop.environment())
    except (LoopError, MeasureError, RawError) as error:
        print(f"lysbuf_meas.handover: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
