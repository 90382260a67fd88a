import json
import shutil
import subprocess
import sys

import gdstk
import pytest

from test_benches import ROOT

GDS = ROOT / "build" / "gds" / "lysbuf.gds"
LEF = ROOT / "build" / "lef" / "lysbuf.lef"
PINS = {
    "in": ("INPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "pad": ("OUTPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}


def subcircuit_ports():
    for line in (ROOT / "circuit" / "lysbuf.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lysbuf"]:
            return words[2:]
    pytest.fail("circuit/lysbuf.sp has no .subckt lysbuf")


# VERILOG STUB

def test_stub_ports_follow_subcircuit(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    netlist = tmp_path / "lysbuf.json"
    run = subprocess.run(["yosys", "-q", "-p", f"read_slang circuit/lysbuf.v; write_json {netlist}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    ports = json.loads(netlist.read_text())["modules"]["lysbuf"]["ports"]
    assert list(ports) == subcircuit_ports()
    assert {name: port["direction"] for name, port in ports.items()} == {
        name: direction.lower() for name, (direction, _) in PINS.items()}
    assert all(len(port["bits"]) == 1 for port in ports.values())


# LEF

def read_lef(text):
    size, origin, pins, name, layer = None, None, {}, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            name = words[1]
            pins[name] = {"layers": set()}
        elif name and words[0] in ("DIRECTION", "USE"):
            pins[name][words[0]] = words[1]
        elif name and words[0] == "LAYER":
            layer = words[1]
        elif name and words[0] == "RECT":
            pins[name]["layers"].add(layer)
        elif words == ["END", name]:
            name = None
    return size, origin, pins


def test_lef_pins_and_size():
    # The LEF is written again from the drawn GDS, so a change to the writer is always what is judged.
    run = subprocess.run([sys.executable, "layout/lef.py"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    size, origin, pins = read_lef(LEF.read_text())

    assert {name: (pin.get("DIRECTION"), pin.get("USE")) for name, pin in pins.items()} == PINS
    assert all(pin["layers"] == {"met3"} for pin in pins.values())

    (x0, y0), (x1, y1) = gdstk.read_gds(str(GDS)).top_level()[0].bounding_box()
    assert size == pytest.approx((x1 - x0, y1 - y0), abs=0.005)
    assert origin == pytest.approx((-x0, -y0), abs=0.005)
