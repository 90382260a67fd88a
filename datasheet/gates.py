import re
from pathlib import Path

FET = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")
KIT = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


def lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped, in lower case."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in joined]


def read_subcircuits(paths):
    """Ports and instance lines of every .subckt in the netlists, by name."""
    subcircuits = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise NetlistError(f"{path}: cannot read ({error.strerror})") from None
        current = None
        for line in lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if words[1] in subcircuits:
                    raise NetlistError(f"{path}: subcircuit {words[1]} is defined twice")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = subcircuits[words[1]] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current[1].append(words)
    return subcircuits


def number(instance, parameters, name, default=None):
    if name not in parameters:
        if default is None:
            raise NetlistError(f"{instance} has no {name}")
        return default
    try:
        return float(parameters[name])
    except ValueError:
        raise NetlistError(f"{instance}: {name}={parameters[name]} is not a plain number") from None


def gate_area(subcircuits, cell, net):
    """Sum of W x L x m over every MOS gate that the net of the cell reaches through its instances,
    and the kit devices that it reaches other than by a gate."""
    total, others = 0.0, []
    for words in subcircuits[cell][1]:
        terminals = [word for word in words[1:] if "=" not in word]
        model, nodes = terminals[-1], terminals[:-1]
        if net not in nodes:
            continue
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        instance = f"{words[0]} in {cell}"
        if model in subcircuits:
            inner = subcircuits[model][0]
            if len(inner) != len(nodes):
                raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(inner)} ports of {model}")
            for port, node in zip(inner, nodes):
                if node == net:
                    area, reached = gate_area(subcircuits, model, port)
                    total += area
                    others += reached
            continue
        if not model.startswith(KIT):
            raise NetlistError(f"{instance} calls {model}, which no netlist defines")
        fet = FET.fullmatch(model)
        if fet and len(nodes) != 4:
            raise NetlistError(f"{instance}: {len(nodes)} terminals, a MOS has four")
        if fet and nodes[1] == net:
            # nf splits w into fingers and leaves the area as it is
            total += (number(instance, parameters, "w") * number(instance, parameters, "l")
                      * number(instance, parameters, "m", 1.0) * number(instance, parameters, "mult", 1.0))
        if not fet or net in (nodes[0], nodes[2], nodes[3]):
            others.append(instance)
    return total, others


def pin_gate_area(paths, top, pin):
    subcircuits = read_subcircuits(paths)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in {', '.join(str(path) for path in paths)}")
    if pin not in subcircuits[top][0]:
        raise NetlistError(f"{top} has no port {pin}")
    area, others = gate_area(subcircuits, top, pin)
    if others:
        raise NetlistError(f"{pin} reaches {', '.join(others)} besides gates, so its gate area is not all it carries")
    return area
