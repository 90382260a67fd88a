import re
from pathlib import Path

CIRCUIT = Path(__file__).resolve().parents[1] / "circuit"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def device_lines():
    for path in sorted(CIRCUIT.glob("*.sp")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if line.lower().startswith("x") and MOS.search(line):
                yield path.name, number, line


def test_circuit_has_devices():
    assert sum(1 for _ in device_lines()) > 50


def test_every_mos_has_junction_geometry():
    # The kit's defaults of zero remove the drain junctions, and with them the clamps.
    missing = []
    for name, number, line in device_lines():
        keys = dict(re.findall(r"(\w+)=(\S+)", line))
        absent = [key for key in ("ad", "as", "pd", "ps") if key not in keys or float(keys[key]) <= 0]
        if absent:
            missing.append(f"{name}:{number} lacks {', '.join(absent)}")
    assert not missing, "\n".join(missing)


def test_junction_areas_follow_width():
    wrong = []
    for name, number, line in device_lines():
        keys = dict(re.findall(r"(\w+)=(\S+)", line))
        width = float(keys["w"])
        for key in ("ad", "as"):
            if abs(float(keys[key]) - 0.29 * width) > 0.01 * width:
                wrong.append(f"{name}:{number} {key}={keys[key]} for w={width}")
    assert not wrong, "\n".join(wrong)


def test_headroom_deck_names_real_devices():
    # ngspice drops a .save of a device that does not exist, and the headroom record would lose it unseen.
    blocks = {"xin": "lysbuf_input.sp", "xab": "lysbuf_classab.sp", "xout": "lysbuf_output.sp"}
    models = {}
    for block, name in blocks.items():
        for line in (CIRCUIT / name).read_text().splitlines():
            found = MOS.search(line)
            if line.lower().startswith("x") and found:
                models[(block, line.split()[0])] = found.group(0)
    deck = (CIRCUIT.parent / "bench" / "headroom.sp").read_text()
    saved = set(re.findall(r"@m\.xdut\.(\w+)\.(\w+)\.m(sky130_fd_pr__\w+)\[", deck))
    assert saved
    wrong = [f"{block}.{device} as {model}" for block, device, model in saved if models.get((block, device)) != model]
    assert not wrong, "\n".join(wrong)


def test_supply_path_deck_follows_the_top():
    # make psrr_paths gives each block its own vdd on a copy of the top, which goes stale when a port is added.
    top = [line.split() for line in (CIRCUIT / "lysbuf.sp").read_text().splitlines() if line.startswith("x")]
    deck = (CIRCUIT.parent / "bench" / "psrr_paths.sp").read_text()
    copy = deck[deck.index(".subckt lysbuf_split"):deck.index(".ends lysbuf_split")]
    copied = [line.split() for line in copy.splitlines() if line.startswith("x")]
    renamed = [[f"vdd_{tokens[-1].removeprefix('lysbuf_')}" if token == "vdd" else token for token in tokens]
               for tokens in top]
    assert copied == renamed
