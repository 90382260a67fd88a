import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

from devices import MAGICRC, ROOT

# in the subcircuit's order, with Magic's class and use
PORTS = [
    ("in", "input", "signal"),
    ("en", "input", "signal"),
    ("pad", "output", "signal"),
    ("vdd", "inout", "power"),
    ("vss", "inout", "ground"),
]

# The GDS carries only text, so Magic reads every met3 pin label as a port, sns too.
# sns is a probe point and not a port of the macro, so its label is turned back into plain text,
# and -hide then writes its metal as obstruction.
SCRIPT = """\
gds readonly true
gds read {gds}
load lysbuf
# port looks for its label under the box, so the box covers the cell
select top cell

set ports {{{names}}}
set others {{}}
for {{set index [port first]}} {{$index >= 0 && $index <= [port last]}} {{set index [port $index next]}} {{
    if {{[lsearch -exact $ports [port $index name]] < 0}} {{lappend others [port $index name]}}
}}
foreach name $others {{port $name remove}}

{settings}
lef write {lef} -hide
quit -noprompt
"""


def script(gds, lef):
    settings = []
    for index, (name, direction, use) in enumerate(PORTS, 1):
        settings += [f"port {name} index {index}", f"port {name} class {direction}", f"port {name} use {use}"]
    names = " ".join(name for name, _, _ in PORTS)
    return SCRIPT.format(gds=gds, lef=lef, names=names, settings="\n".join(settings))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "lysbuf.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lef" / "lysbuf.lef")
    arguments = parser.parse_args()
    gds, lef = arguments.gds.resolve(), arguments.out.resolve()
    if not gds.exists():
        sys.exit(f"{gds} is missing, make layout draws it")

    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        tcl = Path(folder) / "lef.tcl"
        tcl.write_text(script(gds, lef))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                                cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not lef.exists():
        sys.exit(f"Magic wrote no LEF:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")


if __name__ == "__main__":
    main()
