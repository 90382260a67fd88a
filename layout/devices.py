import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "devices"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
PIN_PURPOSE = 16
TEXT_PURPOSE = 5

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut layer, size, space and the enclosure kept on every side by both metals
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09),
}


# DEVICE GENERATION

def _key(kind, params):
    text = "_".join(f"{name}{params[name]}" for name in sorted(params))
    return re.sub(r"[^A-Za-z0-9_]", "p", f"{kind}_{text}")


def generate(requests):
    """Return {name: gdstk.Cell} for {name: (kind, params)}, kind as in 'nfet_01v8'.

    Missing devices are made in a single Magic run and cached as GDS."""
    CACHE.mkdir(parents=True, exist_ok=True)
    keys = {name: _key(kind, params) for name, (kind, params) in requests.items()}
    missing = {}
    for name, (kind, params) in requests.items():
        if not (CACHE / f"{keys[name]}.gds").exists():
            missing[keys[name]] = (kind, params)
    if missing:
        _run_magic(missing)

    cells = {}
    for name, key in keys.items():
        cell = gdstk.read_gds(str(CACHE / f"{key}.gds")).top_level()[0]
        cell.name = key
        cells[name] = cell
    return cells


def _run_magic(missing):
    lines = ["load lysbuf_devices -force"]
    for key, (kind, params) in missing.items():
        options = " ".join(f"{name} {value}" for name, value in params.items())
        lines += [
            "set before [cellname list allcells]",
            f"magic::gencell sky130::sky130_fd_pr__{kind} {key} {options}",
            "foreach cell [cellname list allcells] {",
            "    if {[lsearch $before $cell] < 0 && [string match sky130_fd_pr__* $cell]} {",
            "        load $cell",
            f"        gds write {CACHE / key}.gds",
            "    }",
            "}",
            "load lysbuf_devices",
        ]
    lines.append("quit -noprompt")
    script = CACHE / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        cwd=CACHE, capture_output=True, text=True, timeout=600)
    absent = [key for key in missing if not (CACHE / f"{key}.gds").exists()]
    if absent:
        raise RuntimeError(f"Magic made no GDS for {absent}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")


# DEVICE TERMINALS

def boxes(cell, layer):
    """Bounding boxes of the cell's own shapes on a layer, as (x0, y0, x1, y1), left to right."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYERS[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(found)


def mos_terminals(cell):
    """Met1 of a MOS cell: source/drain strips left to right, gate pads and guard ring pieces bottom
    first (ring on met1 when the generator drew it, ring_li always)."""
    diff = boxes(cell, "diff")[0]
    strips, gates, ring = [], [], []
    for box in boxes(cell, "met1"):
        if box[1] >= diff[1] - 0.01 and box[3] <= diff[3] + 0.01:
            strips.append(box)
        elif box[0] > diff[0] and box[2] < diff[2]:
            gates.append(box)
        else:
            ring.append(box)
    by_height = lambda box: box[1]
    return {"sd": strips, "gate": sorted(gates, key=by_height), "ring": sorted(ring, key=by_height),
            "ring_li": ring_li(cell)}


def ring_li(cell):
    """Bottom and top pieces of a generated guard ring on li."""
    widest = max(box[2] - box[0] for box in boxes(cell, "li"))
    return sorted((box for box in boxes(cell, "li") if box[2] - box[0] > widest - 0.01), key=lambda box: box[1])


def resistor_ends(cell):
    """The two met1 end pads of a resistor cell, bottom first."""
    return sorted(boxes(cell, "met1"), key=lambda box: box[1])


def bbox(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x0, y0, x1, y1)


# DRAWING

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """An array of square cuts, centred in the box, keeping margin to its sides."""
    pitch = size + space
    columns = max(1, math.floor((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, math.floor((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal from bottom to top (li ... met4) over the box, with every cut that fits between them."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for level in levels:
        rect(cell, level, x0, y0, x1, y1)
    for level in levels[:-1]:
        cut, size, space, margin = CUTS[level]
        if min(x1 - x0, y1 - y0) < size + 2 * margin - 1e-6:
            raise ValueError(f"box {(x0, y0, x1, y1)} too small for {cut}")
        cuts(cell, cut, x0, y0, x1, y1, size, space, margin)


def via_point(cell, x, y, bottom, top):
    """The smallest stack centred on a point."""
    half = max(CUTS[level][1] / 2 + CUTS[level][3]
               for level in METALS[METALS.index(bottom):METALS.index(top)])
    half = math.ceil(half / GRID) * GRID
    via_stack(cell, x - half, y - half, x + half, y + half, bottom, top)


def pin(cell, name, x0, y0, x1, y1, layer="met3"):
    """A port: drawn metal, pin shape and label."""
    number = LAYERS[layer][0]
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), number, PIN_PURPOSE))
    centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    cell.add(gdstk.Label(name, centre, layer=number, texttype=PIN_PURPOSE))
    cell.add(gdstk.Label(name, centre, layer=number, texttype=TEXT_PURPOSE))


def place(cell, device, x, y):
    """A reference to a device cell with its lower-left corner on (x, y)."""
    x0, y0, _, _ = bbox(device)
    reference = gdstk.Reference(device, (snap(x - x0), snap(y - y0)))
    cell.add(reference)
    return reference


def moved(reference, box):
    """A box of a device cell where the reference puts it."""
    ox, oy = reference.origin
    return (box[0] + ox, box[1] + oy, box[2] + ox, box[3] + oy)


def write(cell, path):
    """Write a block cell with every device below it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
