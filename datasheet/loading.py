import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lysbuf_meas.samples import run_figure  # noqa: E402

FIGURE = "input_cap_pf"
RUN_NAME = re.compile(r"^(?P<corner>\w+?)_level_(?P<level>[0-9.]+)$")
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class LoadingError(Exception):
    pass


def input_capacitance(bench):
    """The in pin's capacitance in pF by corner and input level (of VDD), from the input bench's run folders."""
    folders = sorted(path for path in bench.iterdir() if path.is_dir()) if bench.is_dir() else []
    if not folders:
        raise LoadingError(f"{bench}: no runs of the input bench")

    table = {}
    for folder in folders:
        name = RUN_NAME.match(folder.name)
        if not name:
            raise LoadingError(f"{folder}: not a run at one input level (CORNER_level_LEVEL)")
        log = folder / "run.log"
        value = run_figure(log, FIGURE, LoadingError)
        if not math.isfinite(value) or value <= 0:
            raise LoadingError(f"{log}: {FIGURE} {value:g} is no capacitance")
        table.setdefault(name["corner"], {})[float(name["level"])] = value

    levels = {tuple(sorted(values)) for values in table.values()}
    if len(levels) != 1:
        raise LoadingError(f"{bench}: the corners ran at different input levels")
    if len(levels.pop()) < 2:
        raise LoadingError(f"{bench}: one input level, the loading needs several")
    order = [corner for corner in CORNER_ORDER if corner in table] + sorted(set(table) - set(CORNER_ORDER))
    return {corner: dict(sorted(table[corner].items())) for corner in order}
