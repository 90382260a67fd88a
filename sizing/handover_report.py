import argparse
import re
import sys
from pathlib import Path

FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_level_(?P<level>[0-9.]+)$")
FIGURE = re.compile(r"^(?P<case>\w+?)_(?P<figure>phase_margin_deg|gain_margin_db|crossover_mhz|phase_deg|"
                    r"phase_at_plain_deg) = (?P<value>[-+0-9.eE]+)$")
NOTE = re.compile(r"^# (?P<case>\w+): (?P<text>.+)$")
SPLIT_NOTE = re.compile(r"^# moved \d+ gates from \w+$")
FIGURES = ("phase_margin_deg", "gain_margin_db", "crossover_mhz", "phase_deg", "phase_at_plain_deg")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class ReportError(Exception):
    pass


def read_run(path):
    """Cases of one bench output in their order, each with its note and figures or the reason for none."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    cases = {}
    for line in text.splitlines():
        if not line.strip() or SPLIT_NOTE.match(line):
            continue
        figure = FIGURE.match(line)
        note = NOTE.match(line)
        if figure:
            case = cases.setdefault(figure["case"], {"what": None, "figures": {}, "none": None})
            case["figures"][figure["figure"]] = float(figure["value"])
        elif note:
            case = cases.setdefault(note["case"], {"what": None, "figures": {}, "none": None})
            if case["what"] is None:
                case["what"] = note["text"]
            else:
                case["none"] = note["text"]
        else:
            raise ReportError(f"{path}: unparsed line '{line[:60]}'")

    if "plain" not in cases:
        raise ReportError(f"{path}: no plain case")
    for name, case in cases.items():
        if case["what"] is None:
            raise ReportError(f"{path}: case {name} has no description")
        if case["none"] is None and set(case["figures"]) != set(FIGURES):
            missing = ", ".join(figure for figure in FIGURES if figure not in case["figures"])
            raise ReportError(f"{path}: case {name} lacks {missing}")
    if cases["plain"]["none"] is not None:
        raise ReportError(f"{path}: the plain case has no figures ({cases['plain']['none']})")
    return cases


def read_runs(folder):
    runs = {}
    for path in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = FOLDER.match(path.name)
        if match and path.is_dir():
            key = (match["corner"], float(match["level"]))
            runs[key] = read_run(path / "command.log")
    if not runs:
        raise ReportError(f"{folder}: no run folders of the handover bench")
    return dict(sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0]) if item[0][0] in CORNERS
                                                         else len(CORNERS), item[0][1])))


def lift(cases, name):
    """Phase margin and phase at the plain crossover that a probe adds, or None without figures."""
    case, plain = cases[name]["figures"], cases["plain"]["figures"]
    if not case:
        return None
    return (case["phase_margin_deg"] - plain["phase_margin_deg"],
            case["phase_at_plain_deg"] - plain["phase_at_plain_deg"],
            case["gain_margin_db"] - plain["gain_margin_db"])


def where(key):
    return f"{key[0]}, {key[1]:g} of VDD"


def margin_table(runs, names, figure, unit, index):
    """Change of one margin that each probe gives over the plain copy, a row a run."""
    rows = [f"| Run | Plain margin ({unit}) | " + " | ".join(names) + " |", "|" + "---|" * (len(names) + 2)]
    for key, cases in runs.items():
        cells = []
        for name in names:
            found = lift(cases, name) if name in cases else None
            cells.append("no reading" if found is None else f"{found[index]:+.1f}")
        rows.append(f"| {where(key)} | {cases['plain']['figures'][figure]:.1f} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def run_table(cases):
    rows = ["| Case | Phase margin (deg) | Gain margin (dB) | Crossover (MHz) | Phase at the plain crossover (deg) |",
            "|---|---|---|---|---|"]
    for name, case in cases.items():
        if case["figures"]:
            figure = case["figures"]
            rows.append(f"| {name} | {figure['phase_margin_deg']:.2f} | {figure['gain_margin_db']:.2f} | "
                        f"{figure['crossover_mhz']:.3g} | {figure['phase_at_plain_deg']:.2f} |")
        else:
            rows.append(f"| {name} | no reading: {case['none']} | | | |")
    return "\n".join(rows)


# probes that take a pair's signal out, which moves the crossover itself
PAIR_PROBES = ("pmos_tail_off", "nmos_tail_off", "pmos_held", "nmos_held")


def largest(cases, names):
    """Probes with figures, the largest lift of the phase at the plain crossover first."""
    found = [(lift(cases, name), name) for name in names if name in cases and lift(cases, name) is not None]
    return sorted(found, key=lambda item: -item[0][1])


def spread(runs, name):
    lifts = [lift(cases, name)[0] for cases in runs.values() if lift(cases, name) is not None]
    return min(lifts), max(lifts)


def report(runs, command, commit, focus):
    names = [name for name in next(iter(runs.values())) if name != "plain"]
    for key, cases in runs.items():
        if [name for name in cases if name != "plain"] != names:
            raise ReportError(f"{where(key)} holds other cases than the first run")
    if focus not in runs:
        raise ReportError(f"no run at {where(focus)}")
    descriptions = "\n".join(f"| {name} | {runs[focus][name]['what']} |" for name in names)

    ranked = largest(runs[focus], [name for name in names if name not in PAIR_PROBES])
    if not ranked:
        raise ReportError(f"no probe of a pole has figures at {where(focus)}")
    lines = [f"- {name}: {found[1]:+.1f} deg of phase at the plain crossover, {found[0]:+.1f} deg of phase margin, "
             f"{found[2]:+.1f} dB of gain margin" for found, name in ranked]
    plain = runs[focus]["plain"]["figures"]
    first = ranked[0][1]
    low, high = spread(runs, first)
    pairs = [name for name in names if name in PAIR_PROBES]
    lowest = min((key for key in runs if key[0] == focus[0]), key=lambda key: key[1])
    against = [f"{name} {lift(runs[lowest], name)[0]:+.1f} and {lift(runs[focus], name)[0]:+.1f} deg"
               for _, name in ranked[:3] if lift(runs[lowest], name) is not None]

    return f"""# Phase lag through the handover

Generated by sizing/handover_report.py from `make handover`, which runs `{command}` on the extracted macro at commit {commit}.

Through the handover both input pairs and the current switch carry signal. The switch takes the tail from the PMOS pair as the input rises, and the switch mirror passes it to the NMOS tail and to the adder, which returns the same current to cp and cp1. The handover bench (lysbuf_meas/handover.py) breaks the loop at the pairs' sense-side gates as the loop bench does, and reads it by double injection on the plain split copy and on copies with one more edit each. The edits find their devices by their nets, so the same bench runs on the extraction and, with `--schematic`, on the schematic. The ideal sources and current-controlled sources that the edits add exist only in these probed copies. A probe that holds a current must leave the operating point as it was, and the bench fails when one moves a folding node, the class-AB nodes, drv or the pad by more than 1 mV.

| Case | Edit |
|---|---|
{descriptions}

## Separating runs

Change of the phase margin that each probe gives over the plain copy, in degrees:

{margin_table(runs, names, 'phase_margin_deg', 'deg', 0)}

Change of the gain margin, in dB:

{margin_table(runs, names, 'gain_margin_db', 'dB', 2)}

At {where(focus)} the plain copy has {plain['phase_margin_deg']:.1f} deg and {plain['gain_margin_db']:.2f} dB at a crossover of {plain['crossover_mhz']:.3g} MHz. A probe that lifts the loop's phase at that frequency removes a lag. The probes of single nodes and devices, largest lift first:

{chr(10).join(lines)}

The largest, {first}, lifts the phase margin by {low:+.1f} to {high:+.1f} deg over all the runs above, at either end of the span as well as in the handover. At {focus[0]}, at {lowest[1]:g} of VDD below the handover and at {focus[1]:g} of VDD in it, the three largest give {", ".join(against)}.

The sense-side gates move the pairs' common level as well as their difference. In the handover the switch turns the common level into a current, which the switch mirror passes to the NMOS tail at once and to the adder only through the pole of addp. The folding nodes cp and cp1 then carry a common current, which the summing mirror cancels only through the pole of na. A probe of the switch or of the adder lifts the margin only where both pairs run, and the summing mirror's lift grows there.

The probes that take a pair's signal out ({", ".join(pairs)}) remove that pair's gm from the loop and move the crossover, so their margins are those of another loop. They show which pair's path lags: a pair whose removal lifts the phase at the plain crossover carries the slower path.

## Runs

{chr(10).join(f"### {where(key)}{chr(10)}{chr(10)}{run_table(cases)}{chr(10)}" for key, cases in runs.items())}"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the handover bench's run folders, spec/handover of a signoff sim output")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--commit", required=True, help="the commit that the runs simulated")
    parser.add_argument("--focus", default="ff_hot,0.4", help="corner,level whose probes are ranked")
    arguments = parser.parse_args()
    corner, _, level = arguments.focus.partition(",")
    try:
        runs = read_runs(arguments.folder)
        print(report(runs, arguments.command, arguments.commit, (corner, float(level))), end="")
    except (ReportError, ValueError) as error:
        print(f"handover_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
