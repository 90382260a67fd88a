import re
import statistics
from pathlib import Path

SAMPLE = re.compile(r"^(?P<where>.+)_sample_\d+$")


class SampleError(Exception):
    pass


def run_figure(log, figure, error=SampleError):
    """The one value that a run's log prints as 'figure = value'."""
    if not log.is_file():
        raise error(f"{log} is missing")
    found = re.findall(rf"^{re.escape(figure)} = (\S+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise error(f"{log}: {len(found)} {figure} lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise error(f"{log}: {figure} '{found[0]}' is not a number") from None


def sample_figures(folder, figure):
    """One figure of every mismatch sample from its run.log, grouped by the run folder's name
    before _sample_N (the corner, and the level where a row has levels)."""
    groups = {}
    for run in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        groups.setdefault(match["where"], []).append(run_figure(run / "run.log", figure))
    if not groups:
        raise SampleError(f"{folder}: no mismatch samples")
    return groups


def mean_sigma(values):
    """Mean and sample standard deviation of one group of samples."""
    if len(values) < 2:
        raise SampleError(f"{len(values)} sample, at least two are needed")
    return statistics.mean(values), statistics.stdev(values)
