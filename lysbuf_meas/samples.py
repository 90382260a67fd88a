import re
import statistics
from pathlib import Path

SAMPLE = re.compile(r"^(?P<where>.+)_sample_\d+$")


class SampleError(Exception):
    pass


def sample_figures(folder, figure):
    """One figure of every mismatch sample from its run.log, grouped by the run folder's name
    before _sample_N (the corner, and the level where a row has levels)."""
    line = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$", re.M)
    groups = {}
    for run in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise SampleError(f"{log} is missing")
        found = line.findall(log.read_text())
        if len(found) != 1:
            raise SampleError(f"{log}: {len(found)} {figure} lines, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise SampleError(f"{log}: {figure} '{found[0]}' is not a number") from None
        groups.setdefault(match["where"], []).append(value)
    if not groups:
        raise SampleError(f"{folder}: no mismatch samples")
    return groups


def mean_sigma(values):
    """Mean and sample standard deviation of one group of samples."""
    if len(values) < 2:
        raise SampleError(f"{len(values)} sample, at least two are needed")
    return statistics.mean(values), statistics.stdev(values)
