import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from abstract import AbstractError, placement, read_macro  # noqa: E402
from gates import NetlistError, pin_gate_area  # noqa: E402
from loading import LoadingError, input_capacitance  # noqa: E402
from lysbuf_meas.measure import crossings  # noqa: E402
from lysbuf_meas.raw import RawError, read_vectors  # noqa: E402
from lysbuf_meas.samples import SampleError, mean_sigma, sample_figures  # noqa: E402

TOP = "lysbuf"

# benches whose figures come from the Verilog-A model, its parameters fitted to the run's netlist
MODEL_BENCHES = {"model", "thd", "model_loop"}

FUNCTIONS = {
    "in": "monitor node, 0 to VDD",
    "en": "1.8 V CMOS level, high runs the buffer and low powers it down",
    "pad": "bare pad, high-impedance while powered down",
    "vdd": "1.62 to 1.98 V",
    "vss": "ground return, 0 V",
}

PREFIXES = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6}
UNITS = {"A", "V", "s", "Hz", "W", "F", "Ohm"}

ROW_FIGURE = re.compile(r"\{\{(\w+)\.(tt|least|greatest)(_corner)?(?: in (\w+))?\}\}")


class DatasheetError(Exception):
    pass


# CONFIGURATION

def read_config(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def limits(config):
    """Every row of the configuration, the included specification's first, by name."""
    locked = read_config(ROOT / config["include"]) if "include" in config else {}
    return {row["name"]: row for row in locked.get("spec", []) + config.get("spec", [])}


def top_cell(config):
    for cell in config.get("cell", []):
        if cell.get("name") == TOP:
            return cell
    raise DatasheetError(f"the configuration has no [[cell]] named {TOP}")


def netlist_word(column, cell):
    """extracted or schematic, from the netlist column of values.csv and the cell that made the run."""
    if column == "schematic":
        return "schematic"
    if column == "layout":
        return "extracted"
    if column == "configured":
        if cell.get("netlist"):
            raise DatasheetError(f"the cell's configured netlist is {cell['netlist']}, neither extracted nor schematic")
        return "extracted" if cell.get("layout") or cell.get("extracted") or cell.get("parasitics") else "schematic"
    raise DatasheetError(f"values.csv names the netlist '{column}', which is neither layout, configured nor schematic")


def run_word(values, cell):
    words = {netlist_word(value["netlist"], cell) for value in values}
    if len(words) != 1:
        raise DatasheetError(f"values.csv mixes netlists ({', '.join(sorted(words)) or 'none'})")
    return words.pop()


def source(row, found, cell):
    words = {netlist_word(value["netlist"], cell) for value in found}
    if len(words) != 1:
        raise DatasheetError(f"row {row['name']} mixes netlists ({', '.join(sorted(words))})")
    word = words.pop()
    if row["figure"].split(".")[0] in MODEL_BENCHES:
        return "model, fitted to the " + ("extracted macro" if word == "extracted" else word)
    return word


# TABLES

def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}" if "min" in row else f"at most {row['max']:g}{unit}"


def place(value):
    return value["where"].split(" ")[0].rstrip(",")


# the corner, and the supply and temperature where a row runs away from the corner's own
def condition(value):
    words = dict(word.split("=", 1) for word in value["where"].replace(",", "").split() if "=" in word)
    moved = [f"{words['vdd']} V" if "vdd" in words else "", f"{words['temp']} C" if "temp" in words else ""]
    moved = " and ".join(word for word in moved if word)
    return f"{place(value)} at {moved}" if moved else place(value)


# a mismatch row's values: each sample's, or one statistic over them
STATISTICS = {"every": ", every one of {count} samples", "3sigma": ", 3 sigma of {count} samples",
              "sigma": ", sigma of {count} samples", "sigma/mean": ", sigma over mean of {count} samples",
              "mean": ", mean of {count} samples"}


def table(values, rows, cell, run):
    lines = ["| Row | Limit | Least | Typical (tt) | Greatest | Where it runs | From |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        found = [value for value in values if value["row"] == name]
        kind = " (stretch)" if row.get("stretch") else ""
        if not found:
            lines.append(f"| {name}{kind} | {bound(row)} | | | | | not measured |")
            continue
        numbers = [float(value["value"]) for value in found]
        typical = [float(value["value"]) for value in found if value["where"].startswith("tt")]
        places = sorted({condition(value) for value in found})
        statistic = ""
        if row.get("samples"):
            statistic = STATISTICS[row.get("statistic", "every")].format(count=row["samples"])
        lines.append(f"| {name}{kind} | {bound(row)} | {min(numbers):.4g} | "
                     f"{', '.join(f'{number:.4g}' for number in typical) or '-'} | {max(numbers):.4g} | "
                     f"{', '.join(places)}{statistic} | {source(row, found, cell)} |")
    return "\n".join(lines + ["", f"Figures from `{run}`."])


def gain_error_yield(folder, limit=0.2):
    """Per corner: samples of the swing bench's mismatch runs, how many lie within the limit, mean and sigma."""
    try:
        rows = {}
        for corner, values in sample_figures(folder, "gain_error_signed_pct").items():
            mean, sigma = mean_sigma(values)
            rows[corner] = (len(values), sum(abs(value) <= limit for value in values), mean, sigma)
    except SampleError as error:
        raise SystemExit(str(error)) from None
    return rows


def yield_table(rows, run, word):
    lines = ["| Corner | Samples | Within 0.2% | Mean (%) | Sigma (%) |", "|---|---|---|---|---|"]
    for corner, (count, within, mean, sigma) in rows.items():
        lines.append(f"| {corner} | {count} | {within} | {mean:+.3f} | {sigma:.3f} |")
    return "\n".join(lines + ["", f"Samples of the swing bench in `{run}` ({word})."])


def rejection_table(values, run, word):
    """Supply and ground rejection side by side at every corner of the run."""
    corners = {}
    for name, column in (("psrr_corners", 0), ("ground_rejection", 1)):
        found = [value for value in values if value["row"] == name]
        if not found:
            raise DatasheetError(f"values.csv holds no value of the row {name}")
        for value in found:
            corners.setdefault(place(value), [None, None])[column] = float(value["value"])
    lines = ["| Corner | Ripple on vdd (dB) | Ripple on vss (dB) |", "|---|---|---|"]
    for corner, (supply, ground) in corners.items():
        if supply is None or ground is None:
            raise DatasheetError(f"values.csv has only one of the two rejection rows at {corner}")
        lines.append(f"| {corner} | {supply:.1f} | {ground:.1f} |")
    return "\n".join(lines + ["", f"Rejection of 1 V at 100 kHz, from the psrr bench in `{run}` ({word})."])


# FIGURES IN THE TEXT

def number(value):
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.3g}"


def convert(value, unit, wanted):
    def split(name):
        if name in UNITS:
            return 1.0, name
        if name[:1] in PREFIXES and name[1:] in UNITS:
            return PREFIXES[name[0]], name[1:]
        raise DatasheetError(f"unknown unit {name}")

    if unit == wanted:
        return value
    (scale, base), (wanted_scale, wanted_base) = split(unit), split(wanted)
    if base != wanted_base:
        raise DatasheetError(f"cannot give {unit} in {wanted}")
    return value * scale / wanted_scale


def row_figure(values, name, statistic, corner=False, unit=None):
    """A row's value at tt, or its least or greatest value (or that value's corner), from values.csv."""
    found = [value for value in values if value["row"] == name]
    if not found:
        raise DatasheetError(f"values.csv holds no value of the row {name}")
    if statistic == "tt":
        chosen = [value for value in found if value["where"].startswith("tt")]
        if len(chosen) != 1:
            raise DatasheetError(f"row {name} has {len(chosen)} values at tt, the text needs one")
        chosen = chosen[0]
    else:
        pick = min if statistic == "least" else max
        chosen = pick(found, key=lambda value: float(value["value"]))
    if corner:
        return condition(chosen)
    return number(convert(float(chosen["value"]), chosen["unit"], unit or chosen["unit"]))


def corner_runs(folder):
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise DatasheetError(f"{folder}: no runs of the bench")
    return runs


def bench_figures(folder, name, log_name="post.log"):
    """One figure that a bench's post script (or command, with its log) printed, at each corner of the run."""
    line = re.compile(rf"^{re.escape(name)} = (\S+)\s*$", re.M)
    found = {}
    for run in corner_runs(folder):
        log = run / log_name
        matches = line.findall(log.read_text()) if log.is_file() else []
        if len(matches) != 1:
            raise DatasheetError(f"{log}: {len(matches)} {name} lines, expected one")
        try:
            found[run.name] = float(matches[0])
        except ValueError:
            raise DatasheetError(f"{log}: {name} '{matches[0]}' is not a number") from None
    return found


def input_kicks(time, pin):
    """For each step of the source: its direction, and how far the in pin runs past the level it settles to."""
    time, pin = np.asarray(time, dtype=float), np.asarray(pin, dtype=float)
    middle = (pin.min() + pin.max()) / 2
    edges = sorted([(float(at), "rising") for at in crossings(time, pin, middle, "rising")]
                   + [(float(at), "falling") for at in crossings(time, pin, middle, "falling")])
    if not edges:
        raise DatasheetError("the in pin holds no step")

    kicks = []
    for index, (start, direction) in enumerate(edges):
        stop = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        window = pin[(time >= start) & (time <= stop)]
        # The window ends half way through the next step, so its final level is a median over the last quarter.
        final = float(np.median(window[len(window) * 3 // 4:]))
        beyond = window.max() - final if direction == "rising" else final - window.min()
        kicks.append((direction, max(float(beyond), 0.0)))
    return kicks


def kick_figures(folder):
    """Largest kick with its step and corner, and the range of kicks on steps of the other direction, in mV."""
    kicks = []
    for run in corner_runs(folder):
        try:
            data = read_vectors(run / "settle.raw", ["time", "v(in)"])
        except RawError as error:
            raise DatasheetError(str(error)) from None
        try:
            kicks += [(direction, kick * 1e3, run.name) for direction, kick in input_kicks(data["time"], data["v(in)"])]
        except DatasheetError as error:
            raise DatasheetError(f"{run / 'settle.raw'}: {error}") from None

    direction, largest, corner = max(kicks, key=lambda kick: kick[1])
    other = [kick for step, kick, _ in kicks if step != direction]
    if not other:
        raise DatasheetError(f"{folder}: the in pin has no {'falling' if direction == 'rising' else 'rising'} step")
    return {"KICK": number(largest), "KICK_STEP": direction, "KICK_CORNER": corner,
            "KICK_OTHER": f"{number(min(other))} to {number(max(other))}",
            "KICK_OTHER_STEP": "falling" if direction == "rising" else "rising"}


# INPUT LOADING

def loading_table(table, run):
    """The in pin's capacitance with a row for each input level and a column for each corner."""
    corners = list(table)
    word = "schematic" if "--schematic" in run.split() else "extracted"
    lines = [f"| Input level (of VDD) | {' | '.join(corners)} |", "|---|" + "---|" * len(corners)]
    for level in next(iter(table.values())):
        lines.append(f"| {level:g} | " + " | ".join(f"{table[corner][level]:.2f}" for corner in corners) + " |")
    return "\n".join(lines + ["", f"Capacitance in pF at 100 kHz, from the input bench in `{run}` ({word})."])


def loading_range(table):
    values = [value for levels in table.values() for value in levels.values()]
    return f"{min(values):.2f} to {max(values):.2f}"


# MODEL AGAINST MACRO
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# Each condition: label, unit, the figure's name after model_ and macro_, its bench and the row that judges it.
MODEL_CONDITIONS = [
    ("Pad minus in at 0.3 of VDD", "mV", "offset_0p3_mv", "model", "model_offset_agreement"),
    ("Pad minus in at the handover's middle", "mV", "offset_handover_mv", "model", "model_offset_agreement"),
    ("Pad minus in at 0.7 of VDD", "mV", "offset_0p7_mv", "model", "model_offset_agreement"),
    ("End-point gain error, 0.15 V to VDD - 0.15 V", "%", "gain_error_pct", "model", "model_gain_error_agreement"),
    ("Crossover at 0.17 of VDD", "MHz", "crossover_0p17_mhz", "model", "model_loop_agreement"),
    ("Crossover at 0.83 of VDD", "MHz", "crossover_0p83_mhz", "model", "model_loop_agreement"),
    ("Phase margin at 0.17 of VDD", "deg", "phase_margin_0p17_deg", "model", "model_margin_agreement"),
    ("Phase margin at 0.83 of VDD", "deg", "phase_margin_0p83_deg", "model", "model_margin_agreement"),
    ("Settling of the 1 V step, rising", "us", "settle_rise_us", "model", "model_settle_agreement"),
    ("Settling of the 1 V step, falling", "us", "settle_fall_us", "model", "model_settle_agreement"),
    ("THD, 1 Vpp at 100 kHz", "dBc", "thd_100khz_1vpp_dbc", "thd", "model_thd_agreement"),
    ("THD, 1 Vpp at 30 kHz", "dBc", "thd_30khz_1vpp_dbc", "thd", "model_thd_agreement"),
    ("THD, 0.4 Vpp at 100 kHz", "dBc", "thd_100khz_0p4vpp_dbc", "thd", "model_thd_agreement"),
]


def model_table(spec, run, word):
    """Model and macro side by side at every compared condition and corner, from the command benches' logs."""
    found = [path.name for path in corner_runs(spec / "model")]
    corners = [corner for corner in CORNER_ORDER if corner in found] + [corner for corner in found if corner not in CORNER_ORDER]
    lines = [f"| Condition | Unit | {' | '.join(corners)} | Row |", "|---|---|" + "---|" * len(corners) + "---|"]
    for label, unit, name, bench, row in MODEL_CONDITIONS:
        model = bench_figures(spec / bench, f"model_{name}", "command.log")
        macro = bench_figures(spec / bench, f"macro_{name}", "command.log")
        cells = [f"{number(model[corner])} / {number(macro[corner])}" if corner in model else "-" for corner in corners]
        lines.append(f"| {label} | {unit} | {' | '.join(cells)} | {row} |")
    return "\n".join(lines + ["", f"Model / macro, from the model and thd benches in `{run}` (model, and {word} macro)."])


# PINS

def pin_table(macro, netlists):
    unknown = sorted(set(macro.pins) ^ set(FUNCTIONS))
    if unknown:
        raise DatasheetError(f"the LEF's pins and the datasheet's differ in {', '.join(unknown)}")

    lines = ["| Pin | Direction | Function | Layer | Position | Gate area (um2) |", "|---|---|---|---|---|---|"]
    for name in FUNCTIONS:
        pin = macro.pins[name]
        direction = {"POWER": "supply", "GROUND": "ground"}.get(pin.use, pin.direction.lower() or "-")
        layer, position = placement(macro, pin)
        area = f"{pin_gate_area(netlists, TOP, name):.4g}" if pin.direction == "INPUT" else "-"
        lines.append(f"| {name} | {direction} | {FUNCTIONS[name]} | {layer} | {position} | {area} |")
    return "\n".join(lines)


# MAIN

def fill(template, fields, values):
    text = ROW_FIGURE.sub(lambda match: row_figure(values, match[1], match[2], bool(match[3]), match[4]), template)
    for name, value in fields.items():
        text = text.replace("{{" + name + "}}", value)
    left = re.findall(r"\{\{[^}]*\}\}", text)
    if left:
        raise DatasheetError(f"no figure for {', '.join(sorted(set(left)))}")
    return text


def main():
    parser = argparse.ArgumentParser(description="Fills the datasheet from a sign-off run, the LEF and the netlists.")
    parser.add_argument("template", type=Path)
    parser.add_argument("--spec", type=Path, required=True, help="spec folder of a sign-off run")
    parser.add_argument("--config", type=Path, required=True, help="the configuration that made the run")
    parser.add_argument("--run", required=True, help="the command that made the run")
    parser.add_argument("--lef", type=Path, required=True, help="LEF of the macro, written by make layout")
    parser.add_argument("--netlists", type=Path, nargs="+", required=True, help="SPICE netlists of the macro")
    parser.add_argument("--input", type=Path, required=True, help="run folders of the input bench at several levels")
    parser.add_argument("--input-run", required=True, help="the command that made the input bench's runs")
    arguments = parser.parse_args()

    path = arguments.spec / "values.csv"
    if not path.exists():
        sys.exit(f"{path} is missing: run signoff first")
    if not arguments.lef.exists():
        sys.exit(f"{arguments.lef} is missing: make layout writes it")
    values = list(csv.DictReader(path.open(newline="")))

    try:
        config = read_config(arguments.config)
        cell = top_cell(config)
        word = run_word(values, cell)
        macro = read_macro(arguments.lef, TOP)
        excursions = bench_figures(arguments.spec / "wake", "wake_excursion_v")
        worst = max(excursions, key=excursions.get)
        loading = input_capacitance(arguments.input)
        fields = {
            "ROWS": table(values, limits(config), cell, arguments.run),
            "GAIN_ERROR_YIELD": yield_table(gain_error_yield(arguments.spec / "swing"), arguments.run, word),
            "REJECTION": rejection_table(values, arguments.run, word),
            "MODEL": model_table(arguments.spec, arguments.run, word),
            "PINS": pin_table(macro, arguments.netlists),
            "SIZE": f"{macro.width:g} x {macro.height:g} um",
            "RUN": arguments.run,
            "NETLIST": word,
            "WAKE_EXCURSION": number(excursions[worst]),
            "WAKE_EXCURSION_CORNER": worst,
            "INPUT_LOADING": loading_table(loading, arguments.input_run),
            "INPUT_CAP": loading_range(loading),
            **kick_figures(arguments.spec / "settle"),
        }
        text = fill(arguments.template.read_text(), fields, values)
    except (DatasheetError, AbstractError, NetlistError, LoadingError) as error:
        sys.exit(f"datasheet/build.py: error: {error}")
    print(f"<!-- Generated by datasheet/build.py from {arguments.template.name}, {arguments.spec} "
          f"and {arguments.lef}. -->\n" + text, end="")


if __name__ == "__main__":
    main()
