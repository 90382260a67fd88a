import os
import re
import sys
from pathlib import Path

import numpy as np

from . import spice
from .measure import MeasureError, crossing
from .raw import RawError, read_vectors

TOP = "lysbuf"
SPLIT = ("sns", "sns_gates")   # the sense net, and the net that takes the gates it drove
FET = re.compile(r"[np]fet", re.IGNORECASE)
LOAD = ["rl pad mid 10k", "vmid mid 0 {vdd/2}", "cl pad 0 20p"]
SWEEP = "dec 40 10 1g"
END_SWEEP = "dec 10 10 10k"
# The DC loop gain is read at the sweep's first point, well below the dominant pole (about 400 Hz
# at VDD/2). The records before the double injection read 1 kHz, which lies above it there.
DC_FREQUENCY = 10.0       # Hz
SPAN_END = 0.15           # V, input from either rail for the low and high loop gain
DEFAULT_LEVEL = 0.5       # of VDD, for rows without a level
TIMEOUT = 1200            # s


class LoopError(Exception):
    pass


# NETLIST

def logical_lines(text):
    """Lines of a netlist with continuations joined; comments and blank lines are kept."""
    lines = []
    last = None
    for line in text.splitlines():
        if line.startswith("+") and last is not None:
            lines[last] += " " + line[1:].strip()
            continue
        lines.append(line)
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(lines) - 1
    return lines


def words(line):
    body = re.split(r"\s[;$]", line)[0]
    body = re.sub(r"\s*=\s*", "=", body.strip())
    return re.findall(r"\{[^}]*\}|'[^']*'|\S+", body)


class Cell:
    def __init__(self, name, ports, header):
        self.name = name
        self.ports = ports
        self.header = header    # index of the .subckt line
        self.elements = []      # indices of element lines


def read_cells(lines):
    cells = {}
    current = None
    for index, line in enumerate(lines):
        tokens = words(line)
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"subcircuit {tokens[1]} is defined inside {current.name}")
            name = tokens[1].lower()
            if name in cells:
                raise LoopError(f"subcircuit {name} is defined twice")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            current = cells[name] = Cell(name, ports, index)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(index)
    return cells


def element(tokens, cells):
    """Kind ('mos', 'instance' or 'device'), nodes and model of an element line."""
    letter = tokens[0][0].lower()
    if letter == "x":
        plain = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
        if len(plain) < 2:
            raise LoopError(f"instance {tokens[0]} has no nodes")
        model, nodes = plain[-1].lower(), [node.lower() for node in plain[:-1]]
        if model in cells:
            if len(nodes) != len(cells[model].ports):
                raise LoopError(f"instance {tokens[0]} connects {len(nodes)} nodes to the "
                                f"{len(cells[model].ports)} ports of {model}")
            return "instance", nodes, model
        if FET.search(model) and len(nodes) == 4:
            return "mos", nodes, model
        return "device", nodes, model
    if letter == "m":
        if len(tokens) < 6:
            raise LoopError(f"MOS {tokens[0]} has fewer than four nodes and a model")
        return "mos", [node.lower() for node in tokens[1:5]], tokens[5].lower()
    return "device", [token.lower() for token in tokens[1:]], None


class Splitter:
    def __init__(self, text):
        self.lines = logical_lines(text)
        self.cells = read_cells(self.lines)
        self.reached = {}
        self.copies = {}
        self.extra = []

    def element(self, index):
        tokens = words(self.lines[index])
        return (tokens, *element(tokens, self.cells))

    def reach(self, name, net):
        """Gate terminals, and whether any other terminal, that a net of a cell reaches."""
        if (name, net) in self.reached:
            return self.reached[name, net]
        gates, other = 0, False
        for index in self.cells[name].elements:
            _, kind, nodes, model = self.element(index)
            if kind == "mos":
                gates += nodes[1] == net
                other |= net in nodes[:1] + nodes[2:]
            elif kind == "instance":
                for port, node in zip(self.cells[model].ports, nodes):
                    if node == net:
                        inner_gates, inner_other = self.reach(model, port)
                        gates += inner_gates
                        other |= inner_other
            else:
                other |= net in nodes
        self.reached[name, net] = (gates, other)
        return gates, other

    def split(self, name, net, gate_net):
        """Changed element lines of a cell, by index, with every gate on net moved to gate_net, and the count.

        An instance port that reaches only gates is moved whole. One that reaches gates and other
        terminals gets a copy of its subcircuit with the gate side on a port of its own."""
        cell = self.cells[name]
        used = {token.lower() for index in cell.elements for token in words(self.lines[index])[1:]}
        if gate_net in used or gate_net in cell.ports:
            raise LoopError(f"{name} already has a net {gate_net}")
        lines = {}
        moved = 0
        for index in cell.elements:
            tokens, kind, nodes, model = self.element(index)
            if net not in nodes or kind == "device":
                continue
            places = [place for place, token in enumerate(tokens)
                      if place > 0 and "=" not in token and token.lower() != "params:"]
            if kind == "mos":
                if nodes[1] == net:
                    tokens[places[1]] = gate_net
                    lines[index] = " ".join(tokens)
                    moved += 1
                continue

            whole, mixed = [], []
            for place, port, node in zip(places, self.cells[model].ports, nodes):
                if node != net:
                    continue
                gates, other = self.reach(model, port)
                moved += gates
                if gates and not other:
                    whole.append(place)
                elif gates:
                    mixed.append(port)
            if not whole and not mixed:
                continue
            for place in whole:
                tokens[place] = gate_net
            if mixed:
                at = places[len(nodes)]
                tokens[at:at + 1] = [gate_net] * len(mixed) + [self.copy(model, mixed)]
            lines[index] = " ".join(tokens)
        return lines, moved

    def header(self, name, ports, rename=None):
        """The .subckt line of a cell with ports added after its own."""
        cell = self.cells[name]
        tokens = words(self.lines[cell.header])
        tokens[2 + len(cell.ports):2 + len(cell.ports)] = ports
        if rename:
            tokens[1] = rename
        return " ".join(tokens)

    def copy(self, model, ports):
        """Name of a copy of a subcircuit whose ports have their gate sides split off to new ports."""
        key = (model, tuple(ports))
        if key in self.copies:
            return self.copies[key]
        name = f"{model}_{'_'.join(ports)}_gates"
        if name in self.cells:
            raise LoopError(f"subcircuit {name} already exists")
        self.copies[key] = name
        cell = self.cells[model]
        body = {}
        for port in ports:
            lines, _ = self.split(model, port, f"{port}_gates")
            if body.keys() & lines.keys():
                raise LoopError(f"an element of {model} is on two of the ports {', '.join(ports)}")
            body.update(lines)
        text = [self.header(model, [f"{port}_gates" for port in ports], name)]
        text += [body.get(index, self.lines[index]) for index in cell.elements]
        text.append(f".ends {name}")
        self.extra += text
        return name


def split_netlist(text, top=TOP, split=SPLIT):
    """The netlist with the gates on the top cell's sense net moved to a net of their own.

    Both nets become ports of the top cell, after its own, so that the deck can place the
    probe between them. Returns the new text and the number of gates moved."""
    net, gate_net = split
    splitter = Splitter(text)
    cells = splitter.cells
    if top not in cells:
        raise LoopError(f"the netlist has no subcircuit {top}")
    cell = cells[top]
    if net in cell.ports or gate_net in cell.ports:
        raise LoopError(f"{net} or {gate_net} is already a port of {top}")
    lines, moved = splitter.split(top, net, gate_net)
    if moved == 0:
        raise LoopError(f"no gate moved: no MOS gate in {top} is on {net}")

    lines[cell.header] = splitter.header(top, [net, gate_net])
    text = [lines.get(index, line) for index, line in enumerate(splitter.lines)]
    return "\n".join(text + splitter.extra) + "\n", moved


# DECK

def deck(header, netlist, vdd, level):
    runs = [("loop", level * vdd, SWEEP), ("low", SPAN_END, END_SWEEP), ("high", vdd - SPAN_END, END_SWEEP)]
    return injection_deck(header, netlist, level * vdd, runs)


def follower(title, header, netlist, start):
    """Title, includes, the split macro as a follower with its load, and the probe at the break."""
    net, gate_net = SPLIT
    return [title, f".include {header}", f".include {netlist}",
            f"xdut in en pad vdd 0 {net} {gate_net} {TOP}",
            "vdd vdd 0 {vdd}", f"vin vins 0 dc {start:.6g} ac 0", "rin vins in 10k", "ren vdd en 1k",
            *LOAD,
            f"vprobe {gate_net} {net} dc 0 ac 0", f"iprobe 0 {gate_net} dc 0 ac 0"]


def injection_deck(header, netlist, start, runs, closed=True):
    """Double injection at each (name, input level, sweep) of runs, and the closed loop where closed is set."""
    net, gate_net = SPLIT
    lines = follower("lysbuf loop gain by double injection at the sense node", header, netlist, start)
    lines += [".control", "set num_threads=1", f"save v(in) v({net}) v({gate_net}) i(vprobe)"]

    # closed loop, voltage injection and current injection at each input level
    for name, source, sweep in runs:
        lines.append(f"alter @vin[dc]={source:.6g}")
        if closed:
            lines += ["alter @iprobe[acmag]=0", "alter @vin[acmag]=1", f"ac {sweep}",
                      f"write {name}_closed.raw v(in) v({net})", "alter @vin[acmag]=0"]
        lines += ["alter @vprobe[acmag]=1", f"ac {sweep}",
                  f"write {name}_voltage.raw v({net}) v({gate_net})",
                  "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1", f"ac {sweep}",
                  f"write {name}_current.raw i(vprobe)", "alter @iprobe[acmag]=0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def split_copy(folder, netlist):
    """Writes the split copy of the netlist to folder/split.spice; returns its path and the gates moved."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise LoopError(f"{netlist}: cannot read ({error.strerror})") from None
    split, moved = split_netlist(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(split)
    return folder / "split.spice", moved


def simulate(folder, name, text):
    try:
        spice.run(folder, name, text, TIMEOUT)
    except spice.SimulationError as error:
        raise LoopError(str(error)) from None


# LOOP GAIN

def double_injection(voltage_return, voltage_forward, current_return, injected=1.0):
    """Loop gain from a voltage run and a current run at the same break.

    The voltage run gives the return and forward side voltages of the series source. In the
    current run, current_return is the part of the injected current that leaves through the
    return side. M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001."""
    voltage = -np.asarray(voltage_return) / np.asarray(voltage_forward)
    current_return = np.asarray(current_return)
    current = current_return / (injected - current_return)
    return (voltage * current - 1) / (voltage + current + 2)


def closed_loop_formula(source, sense):
    """v(sns)/(v(in) - v(sns)) of the closed loop, exact only for an amplifier without common-mode gain."""
    return np.asarray(sense) / (np.asarray(source) - np.asarray(sense))


def margins(frequency, loop):
    """Crossover, phase margin, gain margin and DC gain of a loop gain T(f)."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the record's frequencies do not rise")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise LoopError("the loop gain holds zero or non-finite points")
    decades = np.log10(frequency)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # A loop that starts near 180 deg is positive feedback or has its sign swapped
    if abs(phase[0]) >= 90:
        raise LoopError(f"the loop gain's phase is {phase[0]:.4g} deg at {frequency[0]:g} Hz, "
                        "not that of a negative-feedback loop")
    try:
        crossover = crossing(decades, magnitude, 0.0, "falling")
    except MeasureError:
        raise LoopError(f"the loop gain never falls through 0 dB between {frequency[0]:g} and "
                        f"{frequency[-1]:g} Hz") from None
    try:
        inversion = crossing(decades, phase, -180.0, "falling")
    except MeasureError:
        raise LoopError(f"the loop gain's phase never falls through -180 deg between {frequency[0]:g} and "
                        f"{frequency[-1]:g} Hz") from None
    return {"crossover": 10 ** crossover,
            "phase_margin": 180 + float(np.interp(crossover, decades, phase)),
            "gain_margin": -float(np.interp(inversion, decades, magnitude)),
            "inversion": 10 ** inversion,
            "dc_gain_db": gain_at(frequency, loop, DC_FREQUENCY)}


def gain_at(frequency, loop, at):
    frequency = np.real(np.asarray(frequency)).astype(float)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise LoopError(f"{at:g} Hz lies outside the record ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    magnitude = 20 * np.log10(np.abs(np.asarray(loop)))
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude))


# RECORDS

def injected_loop(folder, name):
    net, gate_net = SPLIT
    voltage = read_vectors(folder / f"{name}_voltage.raw", ["frequency", f"v({net})", f"v({gate_net})"])
    current = read_vectors(folder / f"{name}_current.raw", ["frequency", "i(vprobe)"])
    frequency = np.real(voltage["frequency"])
    if len(frequency) != len(current["frequency"]) or np.any(frequency != np.real(current["frequency"])):
        raise LoopError(f"{name}_voltage.raw and {name}_current.raw hold different frequencies")
    for vector in (voltage[f"v({net})"], voltage[f"v({gate_net})"], current["i(vprobe)"]):
        if not np.iscomplexobj(vector):
            raise LoopError(f"{name}_voltage.raw or {name}_current.raw is not a small-signal record")
    if np.any(voltage[f"v({gate_net})"] == 0) or np.any(current["i(vprobe)"] == 1):
        raise LoopError(f"{name}_voltage.raw or {name}_current.raw holds no injected signal")
    return frequency, double_injection(voltage[f"v({net})"], voltage[f"v({gate_net})"], current["i(vprobe)"])


def closed_loop(folder, name):
    net, _ = SPLIT
    vectors = read_vectors(folder / f"{name}_closed.raw", ["frequency", "v(in)", f"v({net})"])
    if np.any(vectors["v(in)"] == vectors[f"v({net})"]):
        raise LoopError(f"{name}_closed.raw: v(in) equals the sense voltage, the formula is undefined")
    return np.real(vectors["frequency"]), closed_loop_formula(vectors["v(in)"], vectors[f"v({net})"])


def write_record(path, frequency, loop, level):
    rows = ["frequency_hz,loop_real,loop_imag,level"]
    rows += [f"{f:.9g},{value.real:.9g},{value.imag:.9g},{level:g}" for f, value in zip(frequency, loop)]
    path.write_text("\n".join(rows) + "\n")


def figures(folder, level):
    frequency, loop = injected_loop(folder, "loop")
    found = margins(frequency, loop)
    ends = {name: injected_loop(folder, name) for name in ("low", "high")}
    low, high = (gain_at(*ends[name], DC_FREQUENCY) for name in ("low", "high"))
    formula = margins(*closed_loop(folder, "loop"))
    formula_low, formula_high = (gain_at(*closed_loop(folder, name), DC_FREQUENCY) for name in ("low", "high"))
    write_record(folder / "loop.csv", frequency, loop, level)
    return [f"phase_margin_deg = {found['phase_margin']:.4g}",
            f"gain_margin_db = {found['gain_margin']:.4g}",
            f"crossover_mhz = {found['crossover'] / 1e6:.6g}",
            f"dc_loop_gain_db = {found['dc_gain_db']:.4g}",
            f"dc_loop_gain_low_db = {low:.4g}",
            f"dc_loop_gain_high_db = {high:.4g}",
            f"formula_phase_margin_deg = {formula['phase_margin']:.4g}",
            f"formula_gain_margin_db = {formula['gain_margin']:.4g}",
            f"formula_crossover_mhz = {formula['crossover'] / 1e6:.6g}",
            f"formula_dc_loop_gain_db = {formula['dc_gain_db']:.4g}",
            f"formula_dc_loop_gain_low_db = {formula_low:.4g}",
            f"formula_dc_loop_gain_high_db = {formula_high:.4g}",
            f"# phase crossing at {found['inversion'] / 1e6:.4g} MHz, by the formula at "
            f"{formula['inversion'] / 1e6:.4g} MHz"]


# MAIN

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        level = float(os.environ.get("SIGNOFF_LEVEL", DEFAULT_LEVEL))
    except KeyError as missing:
        raise LoopError(f"{missing} is not set") from None
    except ValueError as error:
        raise LoopError(f"SIGNOFF_VDD or SIGNOFF_LEVEL is not a number ({error})") from None
    if not 0 < level < 1:
        raise LoopError(f"level {level:g} is not a fraction of VDD")
    return folder, header, netlist, vdd, level


def measure(folder, header, netlist, vdd, level):
    split, moved = split_copy(folder, netlist)
    simulate(folder, "loop", deck(header, split, vdd, level))
    return [f"# moved {moved} gates from {SPLIT[0]}", *figures(folder, level)]


def main():
    try:
        lines = measure(*environment())
    except (LoopError, MeasureError, RawError) as error:
        print(f"lysbuf_meas.loop: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
