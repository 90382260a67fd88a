import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# The script runs as datasheet/wake_record.py, so the project's root is not on the path by itself.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lysbuf_meas.__main__ import input_case, kick_case, wake_figures  # noqa: E402
from lysbuf_meas.measure import MeasureError, crossing, crossings  # noqa: E402
from lysbuf_meas.raw import RawError, read_vectors  # noqa: E402

VECTORS = ["time", "v(en)", "v(vins)", "v(in)", "v(pad)", "v(xdut.enb)"]
# The deck probes the tail by its schematic name, and an extracted run writes it under the flat one.
TAILS = ["v(xdut.xin.tailn)", "v(xdut.xin_tailn)"]
CASES = 10            # the wake deck's cases
SETTLED = 50e-3       # V, tailn counts as at its level within this of its last value
SIZE = (9.0, 5.5)     # inches at 100 dpi
DPI = 100


class RecordError(Exception):
    pass


# FIGURES OF ONE CASE

def tail_figures(vectors):
    """tailn 1 us after en rises and at the ready edge, and when it last comes within SETTLED of its end."""
    time, enable, tail = vectors["time"], vectors["v(en)"], vectors["v(xdut.xin.tailn)"]
    half = float(enable.max()) / 2
    start = crossing(time, enable, half, "rising", which="last")
    falls = crossings(time, vectors["v(xdut.enb)"], half, "falling")
    falls = falls[falls > start]
    if falls.size == 0:
        raise MeasureError("enb never falls after en rises")
    ready = float(falls[-1])
    after = time >= start
    away = np.flatnonzero(np.abs(tail[after] - tail[-1]) > SETTLED)
    level = 0.0 if away.size == 0 else float(time[after][min(away[-1] + 1, after.sum() - 1)]) - start
    return {"start": start, "ready": ready - start,
            "tail_1us": float(np.interp(start + 1e-6, time, tail)),
            "tail_ready": float(np.interp(ready, time, tail)),
            "tail_end": float(tail[-1]), "tail_level": level}


def read_case(path):
    for tail in TAILS:
        try:
            vectors = read_vectors(path, VECTORS + [tail])
        except RawError as error:
            if f"vector {tail} not found" not in str(error):
                raise
            continue
        vectors["v(xdut.xin.tailn)"] = vectors.pop(tail)
        return vectors
    raise RawError(f"{path}: no tail vector, neither {' nor '.join(TAILS)}")


def case_figures(path):
    try:
        vectors = read_case(path)
        wake, _, reason = wake_figures(vectors)
        kick, unreleased = kick_case(vectors)
        figures = {"wake": wake, "reason": reason, "kick": kick, "unreleased": unreleased,
                   "input": input_case(vectors)}
        figures.update(tail_figures(vectors))
    except (RawError, MeasureError) as error:
        raise RecordError(f"{path.name}: {error}") from None
    return vectors, figures


# RECORD

def table(figures):
    rows = ["| Case | Ready edge after en | tailn 1 us after en | tailn at the ready edge | tailn within 50 mV of its end "
            "| Wake-up | Release kick | Input kick |",
            "|---|---|---|---|---|---|---|---|"]
    for name, case in figures.items():
        kick = "never released" if case["kick"] is None else f"{case['kick'] * 1e3:.1f} mV"
        wake = f"{case['wake'] * 1e6:.2f} us" + (" (did not wake)" if case["reason"] else "")
        rows.append(f"| {name} | {case['ready'] * 1e6:.2f} us | {case['tail_1us']:.3f} V | {case['tail_ready']:.3f} V "
                    f"| {case['tail_level'] * 1e6:.2f} us | {wake} | {kick} | {case['input'] * 1e3:+.1f} mV |")
    return "\n".join(rows)


def plot(vectors, figures, name, png):
    time = (vectors["time"] - figures["start"]) * 1e6
    shown = (time >= -0.5) & (time <= 6)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    top.plot(time[shown], vectors["v(pad)"][shown], color="black", label="pad")
    top.plot(time[shown], vectors["v(in)"][shown], color="tab:blue", label="in")
    bottom.plot(time[shown], vectors["v(xdut.xin.tailn)"][shown], color="tab:red", label="tailn")
    bottom.plot(time[shown], vectors["v(xdut.enb)"][shown], color="tab:gray", linestyle="--", label="enb")
    for axis in (top, bottom):
        axis.axvline(figures["ready"] * 1e6, color="tab:gray", linewidth=0.8)
        axis.set_ylabel("V")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right")
    top.set_title(f"{name}, ss_hot, extracted")
    bottom.set_xlabel("time after en rises (us)")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def record(folder, case, command, commit, png):
    paths = sorted(folder.glob("wake_*.raw"))
    if len(paths) != CASES:
        raise RecordError(f"{folder}: {len(paths)} wake records instead of {CASES}")
    figures, shown = {}, None
    for path in paths:
        vectors, figures[path.stem] = case_figures(path)
        if path.stem == case:
            shown = vectors
    if shown is None:
        raise RecordError(f"{folder}: no record {case}.raw")
    plot(shown, figures[case], case, png)
    chosen = figures[case]
    return f"""# Wake-up at ss_hot

Generated by datasheet/wake_record.py, which `make wake_record` runs, from `{command}` at {commit} (extracted macro). Do not edit.

At wake-up en rises, the bias starts, and the ready edge (enb falling) releases the output stage. Both input pairs' tails are held near their running levels by weak currents from sleep until the ready edge, so the NMOS pair's tail (tailn) no longer waits at vdd for the bias. In the case drawn, {case}, tailn is at {chosen['tail_1us']:.3f} V 1 us after en rises and at {chosen['tail_ready']:.3f} V at the ready edge, {chosen['ready'] * 1e6:.2f} us after en. It stays within 50 mV of its final {chosen['tail_end']:.3f} V from {chosen['tail_level'] * 1e6:.2f} us on, and the pad settles to 0.1% at {chosen['wake'] * 1e6:.2f} us.

![pad, in, tailn and enb of {case} at ss_hot]({png.name})

Every case of the wake bench at ss_hot:

{table(figures)}

The release kick is the pad's largest move away from its final value after the ready edge, and the input kick is the largest departure of in from its source after en rises.
"""


def main(arguments):
    parser = argparse.ArgumentParser(description="the wake record at ss_hot from a wake bench run")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--case", default="wake_l0.25_p1")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--png", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        print(record(options.folder, options.case, options.command, options.commit, options.png), end="")
    except RecordError as error:
        print(f"wake_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
