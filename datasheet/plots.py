import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, MultipleLocator, NullLocator  # noqa: E402

# The script runs as datasheet/plots.py, so the project's root is not on the path by itself.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lysbuf_meas.measure import crossings  # noqa: E402
from lysbuf_meas.raw import RawError, read_vectors  # noqa: E402
from loading import LoadingError, input_capacitance  # noqa: E402

SCRIPT = "datasheet/plots.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
NETLISTS = {"extracted": {"configured", "layout"}, "schematic": {"schematic"}}   # label -> values.csv netlist column
SIZE = (9.0, 5.5)   # inches at 100 dpi
SMALL = (6.0, 3.5)  # inches, for a plot beside a table
DPI = 100
WAKE_WINDOW = 10e-6   # the wake_up limit
# The loop curves stop at 100 MHz, where the loop gain is more than 40 dB down. Above it the record
# holds little but feedthrough, which would set the plot's scale.
LOOP_STOP = 100e6
LOOP_COLUMNS = ["frequency_hz", "loop_real", "loop_imag", "level"]


class PlotError(Exception):
    pass


# INPUTS

def vectors(path, names):
    try:
        data = read_vectors(path, names)
    except RawError as error:
        raise PlotError(str(error)) from None
    if len(data[names[0]]) < 2:
        raise PlotError(f"{path}: {len(data[names[0]])} points, too few to plot")
    return data


def corner_folder(bench, name):
    folder = bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder}: run folder is missing")
    return folder


def check_netlist(spec, label):
    # Only a run's values.csv records which netlist it used, and a bench that no row reads
    # leaves it empty, so such a run is taken at its label.
    path = spec / "values.csv"
    if not path.exists():
        return
    with path.open(newline="") as handle:
        used = {row.get("netlist", "") for row in csv.DictReader(handle)}
    used &= set().union(*NETLISTS.values())
    if used and not used <= NETLISTS[label]:
        raise PlotError(f"{path}: the netlist column reads {', '.join(sorted(used))}, "
                        f"which does not match --netlist {label}")


def show(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# LOADING

def load_step(bench):
    records = {}
    for corner in CORNERS:
        path = corner_folder(bench, corner) / "settle.raw"
        data = vectors(path, ["time", "v(in)", "v(pad)"])
        source = data["v(in)"]
        middle = (source.min() + source.max()) / 2
        rise = list(crossings(data["time"], source, middle, "rising"))
        fall = list(crossings(data["time"], source, middle, "falling"))
        if not rise or not fall:
            raise PlotError(f"{path}: input holds no rising and falling step")
        records[corner] = (data, rise[0], fall[0])
    return records


def load_transfer(bench):
    records = {}
    for corner in CORNERS:
        path = corner_folder(bench, corner) / "transfer.raw"
        records[corner] = vectors(path, ["v(in)", "v(pad)"])
    return records


def csv_rows(path):
    try:
        with path.open(newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


def loop_record(path):
    """Frequency, loop gain and level of the loop bench's record of the double injection."""
    rows = csv_rows(path)
    if len(rows) < 2 or list(rows[0]) != LOOP_COLUMNS:
        raise PlotError(f"{path}: needs the columns {', '.join(LOOP_COLUMNS)} and at least two rows")
    try:
        table = np.array([[float(row[name]) for name in LOOP_COLUMNS] for row in rows])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: holds a value that is not a number") from None
    frequency, real, imaginary, level = table.T
    gain = real + 1j * imaginary
    if not np.all(np.isfinite(table)) or np.any(np.diff(frequency) <= 0) or np.any(gain == 0):
        raise PlotError(f"{path}: garbled, the frequencies must rise and the loop gain be finite and not zero")
    if np.any(level != level[0]):
        raise PlotError(f"{path}: holds more than one level")
    return frequency, gain, float(level[0])


def load_loop(bench, level):
    records = {}
    for corner in CORNERS:
        folder = corner_folder(bench, corner if level is None else f"{corner}_level_{level}")
        frequency, gain, at = loop_record(folder / "loop.csv")
        keep = frequency <= LOOP_STOP
        records[corner] = (frequency[keep], gain[keep], at)
    return records


def load_wake(bench, corners):
    records = {}
    for corner in corners:
        folder = corner_folder(bench, corner)
        paths = sorted(folder.glob("wake_*.raw"))
        if not paths:
            raise PlotError(f"{folder}: no wake_*.raw files")
        records[corner] = {}
        for path in paths:
            data = vectors(path, ["time", "v(en)", "v(pad)"])
            edges = list(crossings(data["time"], data["v(en)"], data["v(en)"].max() / 2, "rising"))
            if not edges:
                raise PlotError(f"{path}: enable never rises")
            records[corner][path.stem] = (data, edges[-1])

    cases = [sorted(cases) for cases in records.values()]
    if any(names != cases[0] for names in cases):
        raise PlotError(f"{bench}: the corners {', '.join(corners)} hold different wake cases")
    return records


def load_esd(bench):
    names = ["time", "v(vdd)", "v(pad)", "v(xdut.drv)", "v(xdut.sns)"]
    records, rises = {}, {}
    for corner in CORNERS:
        folder = corner_folder(bench, corner)
        records[corner] = {case: vectors(folder / f"esd_{case}.raw", names) for case in ("on", "off")}
        rises[corner] = min(np.max(data["v(pad)"] - data["v(vdd)"]) for data in records[corner].values())
    corner = min(rises, key=rises.get)
    return corner, rises[corner], records[corner]


def load_distortion(path):
    rows = csv_rows(path)
    columns = {"kind", "frequency_hz", "amplitude_vpp", "thd_dbc", "corner"}
    if not rows or not columns <= set(rows[0]):
        raise PlotError(f"{path}: needs the columns {', '.join(sorted(columns))} and at least one row")

    table = []
    for number, row in enumerate(rows, start=2):
        try:
            values = [float(row[name]) for name in ("frequency_hz", "amplitude_vpp", "thd_dbc")]
        except (TypeError, ValueError):
            raise PlotError(f"{path}: line {number} holds a value that is not a number") from None
        if row["kind"] not in ("model", "transistor") or not np.all(np.isfinite(values)) or values[0] <= 0:
            raise PlotError(f"{path}: line {number} is garbled")
        table.append((row["kind"], *values, row["corner"]))
    if not any(entry[0] == "model" for entry in table):
        raise PlotError(f"{path}: holds no model rows")
    return table


# FIGURES

def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def footnote(fig, source, netlist):
    fig.text(0.01, 0.01, f"Generated by {SCRIPT} from {show(source)} ({netlist} netlist)",
             fontsize=7, color="dimgray", ha="left", va="bottom")


def save(fig, out, name):
    path = out / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"{SCRIPT}: wrote {path}")


def draw_step(records, source, netlist, out):
    fig, axes = figure(1, 2, sharey=True)
    for axis, edge, title in ((axes[0], 1, "Rising step"), (axes[1], 2, "Falling step")):
        for corner, record in records.items():
            data, at = record[0], record[edge]
            time = (data["time"] - at) * 1e6
            keep = (time >= -0.25) & (time <= 2.5)
            axis.plot(time[keep], data["v(pad)"][keep], color=COLORS[corner], lw=1.2, label=corner)
            axis.plot(time[keep], data["v(in)"][keep], color=COLORS[corner], lw=0.7, ls="--")
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Time after the input step (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Voltage (V)")
    axes[0].plot([], [], color="gray", lw=1.2, label="pad")
    axes[0].plot([], [], color="gray", lw=0.7, ls="--", label="in")
    axes[1].legend(*axes[0].get_legend_handles_labels(), fontsize=8, loc="center right")
    fig.suptitle("Step response, 1 V about VDD/2 into 10 kOhm and 20 pF")
    footnote(fig, source, netlist)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "step.png")


def draw_transfer(records, source, netlist, out):
    fig, (upper, lower) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for corner, data in records.items():
        upper.plot(data["v(in)"], data["v(pad)"], color=COLORS[corner], lw=1.2, label=corner)
        lower.plot(data["v(in)"], (data["v(pad)"] - data["v(in)"]) * 1e3, color=COLORS[corner], lw=1.2)
    upper.set_ylabel("Pad (V)")
    lower.set_ylabel("Pad - in (mV)")
    lower.set_yscale("symlog", linthresh=1)   # linear within 1 mV, where the gain error shows
    lower.set_yticks([-30, -10, -1, 0, 1, 10, 30])
    lower.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    lower.yaxis.set_minor_locator(NullLocator())
    lower.set_xlabel("Input (V)")
    upper.legend(fontsize=8, loc="upper left")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    fig.suptitle("Transfer curve into 10 kOhm to VDD/2")
    footnote(fig, source, netlist)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "transfer.png")


def draw_loop(records, source, netlist, out):
    fig, (upper, lower) = figure(2, 1, sharex=True)
    for corner, (frequency, gain, level) in records.items():
        phase = np.degrees(np.unwrap(np.angle(gain)))
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLORS[corner], lw=1.2, label=corner)
        lower.semilogx(frequency, phase, color=COLORS[corner], lw=1.2)
    upper.axhline(0, color="gray", lw=0.8)
    lower.axhline(-180, color="gray", lw=0.8)
    lower.yaxis.set_major_locator(MultipleLocator(90))
    upper.set_ylabel("Loop gain (dB)")
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    upper.legend(fontsize=8, loc="upper right")
    for axis in (upper, lower):
        axis.grid(alpha=0.3, which="both")
    levels = sorted({f"{level:g}" for _, _, level in records.values()})
    fig.suptitle(f"Follower loop gain with 10 kOhm and 20 pF at the pad, input at {', '.join(levels)} of VDD")
    footnote(fig, source, netlist)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "loop.png")


def wake_label(case):
    found = re.fullmatch(r"wake_l([0-9.]+)_(p|s)([0-9.]+\w*)", case)
    if not found:
        return case
    level, kind, value = found.groups()
    if kind == "p":
        return f"in {level} VDD, pad from {value} VDD"
    return f"in {level} VDD, after {value.replace('u', ' us')} asleep"


def draw_wake(records, source, netlist, out):
    fig, axes = figure(1, len(records), sharey=True, squeeze=False)
    cases = sorted(next(iter(records.values())))
    colors = plt.get_cmap("tab10")
    for axis, (corner, record) in zip(axes[0], records.items()):
        for index, case in enumerate(cases):
            data, enable = record[case]
            time = data["time"] - enable
            keep = (time >= -0.5e-6) & (time <= WAKE_WINDOW)
            axis.plot(time[keep] * 1e6, data["v(pad)"][keep], color=colors(index % 10), lw=1.0,
                      label=wake_label(case))
        axis.axvline(0, color="gray", lw=0.8, ls=":")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("Time after enable (us)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("Pad (V)")
    fig.legend(*axes[0][0].get_legend_handles_labels(), fontsize=7, loc="lower center", ncol=4,
               bbox_to_anchor=(0.5, 0.04))
    fig.suptitle("Wake-up from enable into 10 kOhm and 20 pF")
    footnote(fig, source, netlist)
    fig.tight_layout(rect=(0, 0.17, 1, 1))
    save(fig, out, "wake.png")


def draw_esd(corner, rise, record, source, netlist, out):
    fig, axes = figure(1, 2, sharey=True)
    traces = (("v(pad)", "pad", "tab:red", "-", 1.2), ("v(xdut.drv)", "drv", "tab:blue", "-", 2.4),
              ("v(xdut.sns)", "sns", "tab:green", (0, (4, 2)), 1.2))
    for axis, case, title in ((axes[0], "on", "Enabled"), (axes[1], "off", "Powered down")):
        data = record[case]
        time = data["time"] * 1e9
        for name, label, color, style, width in traces:
            axis.plot(time, data[name], color=color, ls=style, lw=width, label=label)
        axis.plot(time, data["v(vdd)"], color="black", lw=0.8, ls="--", label="VDD")
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Voltage (V)")
    axes[1].legend(fontsize=8, loc="upper right")
    fig.suptitle(f"Pad pulse through 50 Ohm at {corner}, the corner of least pad rise ({rise:.2f} V above VDD)")
    footnote(fig, source, netlist)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "esd.png")


def draw_distortion(table, source, netlist, out):
    fig, axis = figure()
    model = sorted({(amplitude, corner) for kind, _, amplitude, _, corner in table if kind == "model"})
    several = len({corner for _, corner in model}) > 1
    colors = {}
    for amplitude, corner in model:
        points = sorted((frequency, thd) for kind, frequency, level, thd, where in table
                        if kind == "model" and level == amplitude and where == corner)
        label = f"model, {amplitude:g} Vpp" + (f", {corner}" if several else "")
        line, = axis.semilogx(*zip(*points), marker=".", lw=1.2, label=label)
        colors.setdefault(amplitude, line.get_color())

    # one legend entry for each amplitude, drawn in its model curve's colour
    transistors = sorted({(amplitude, corner) for kind, _, amplitude, _, corner in table if kind == "transistor"})
    for amplitude, corner in transistors:
        points = sorted((frequency, thd) for kind, frequency, level, thd, where in table
                        if kind == "transistor" and level == amplitude and where == corner)
        axis.semilogx(*zip(*points), ls="none", marker="o", mfc="none", mec=colors.get(amplitude, "black"), ms=9,
                      mew=1.5, label=f"transistors, {amplitude:g} Vpp, {corner}")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    corners = sorted({corner for *_, corner in table})
    fig.suptitle(f"Total harmonic distortion of the model and the transistors at {', '.join(corners)}")
    footnote(fig, source, f"transistor points on the {netlist}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "thd.png")


def draw_input(table, source, netlist, out):
    fig, axis = plt.subplots(figsize=SMALL, dpi=DPI)
    for corner, levels in table.items():
        axis.plot(list(levels), list(levels.values()), marker=".", lw=1.2, color=COLORS.get(corner), label=corner)
    axis.set_xlabel("Input level (of VDD)")
    axis.set_ylabel("Capacitance (pF)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=len(table), loc="lower center")
    axis.set_title("In pin capacitance at 100 kHz", fontsize=10)
    footnote(fig, source, netlist)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out, "input.png")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet curves of lysbuf from sign-off run folders.")
    parser.add_argument("--run", type=Path, required=True, help="spec folder of a sign-off run")
    parser.add_argument("--transfer", type=Path, required=True, help="run folders of the transfer bench")
    parser.add_argument("--loop", type=Path, help="run folders of the loop bench (default RUN/loop)")
    parser.add_argument("--loop-level", help="plot the LEVEL runs of the loop bench, not its own level")
    parser.add_argument("--wake-corners", default="tt,ss_cold", help="corners of the wake plot")
    parser.add_argument("--netlist", required=True, choices=sorted(NETLISTS),
                        help="netlist the runs used: extracted, or schematic for runs made with --schematic")
    parser.add_argument("--distortion", type=Path, help="THD table; skipped when the file does not exist")
    parser.add_argument("--input", type=Path, help="run folders of the input bench at several levels")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    loop = arguments.loop or arguments.run / "loop"
    wake_corners = arguments.wake_corners.split(",")
    unknown = [corner for corner in wake_corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown wake corner {', '.join(unknown)}")

    # Everything is read before the first figure is drawn, so a bad file leaves no partial set.
    try:
        for spec in {arguments.run, arguments.transfer.parent, loop.parent} | ({arguments.input.parent} if arguments.input else set()):
            check_netlist(spec, arguments.netlist)
        step = load_step(arguments.run / "settle")
        transfer = load_transfer(arguments.transfer)
        loop_gain = load_loop(loop, arguments.loop_level)
        wake = load_wake(arguments.run / "wake", wake_corners)
        esd = load_esd(arguments.run / "esd")
        distortion = None
        if arguments.distortion and arguments.distortion.exists():
            distortion = load_distortion(arguments.distortion)
        loading = input_capacitance(arguments.input) if arguments.input else None
    except (PlotError, LoadingError) as error:
        sys.exit(f"{SCRIPT}: error: {error}")

    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    netlist = arguments.netlist
    draw_step(step, arguments.run / "settle", netlist, out)
    draw_transfer(transfer, arguments.transfer, netlist, out)
    draw_loop(loop_gain, loop, netlist, out)
    draw_wake(wake, arguments.run / "wake", netlist, out)
    draw_esd(*esd, arguments.run / "esd", netlist, out)
    if distortion is None:
        print(f"{SCRIPT}: no distortion table, thd.png left out")
    else:
        draw_distortion(distortion, arguments.distortion, netlist, out)
    if loading is None:
        print(f"{SCRIPT}: no input bench runs given, input.png left out")
    else:
        draw_input(loading, arguments.input, netlist, out)


if __name__ == "__main__":
    main()
