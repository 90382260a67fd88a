import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))
from abstract import AbstractError, placement, read_macro  # noqa: E402
from build import (MODEL_CONDITIONS, DatasheetError, bench_figures, fill, gain_error_yield,  # noqa: E402
                   input_kicks, kick_figures, loading_range, loading_table, model_table, pin_table, rejection_table,
                   row_figure, run_word, table)
from gates import NetlistError, pin_gate_area  # noqa: E402
from test_benches import ROOT, TRAN, VDD  # noqa: E402
from test_offset_report import write_sample_runs  # noqa: E402
from test_plots import write_input_runs  # noqa: E402
from test_raw import write_raw  # noqa: E402


def write_samples(folder, corner, values):
    write_sample_runs(folder, corner, "gain_error_signed_pct", values)


def test_yield_counts_both_signs(tmp_path):
    write_samples(tmp_path, "ss_hot", [0.1, -0.25, 0.2, 0.3, -0.05])
    write_samples(tmp_path, "tt", [0.0, 0.1])
    rows = gain_error_yield(tmp_path)
    count, within, mean, sigma = rows["ss_hot"]
    assert (count, within) == (5, 3)
    assert mean == pytest.approx(0.06)
    assert sigma == pytest.approx(0.21622, abs=1e-4)
    assert rows["tt"][:2] == (2, 2)


def test_nominal_runs_are_not_samples(tmp_path):
    write_samples(tmp_path, "tt", [0.1, 0.1])
    (tmp_path / "ff_hot").mkdir()
    assert list(gain_error_yield(tmp_path)) == ["tt"]


def test_sample_without_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [0.1, 0.1])
    (tmp_path / "tt_sample_230002" / "run.log").write_text("low_v = 0.027\n")
    with pytest.raises(SystemExit, match="0 gain_error_signed_pct lines"):
        gain_error_yield(tmp_path)


def test_one_sample_fails(tmp_path):
    write_samples(tmp_path, "tt", [0.1])
    with pytest.raises(SystemExit, match="at least two"):
        gain_error_yield(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(SystemExit, match="no mismatch samples"):
        gain_error_yield(tmp_path)


# FROM COLUMN

CASES = Path(__file__).resolve().parent / "cases"
DRAWN = {"name": "lysbuf", "layout": "build/gds/lysbuf.gds", "schematic": "circuit/lysbuf*.sp"}
SCHEMATIC = {"name": "lysbuf", "schematic": "circuit/lysbuf*.sp"}
ROWS = {
    "settling": {"name": "settling", "figure": "settle.settle_us", "max": 1.5, "unit": "us"},
    "model_crossover": {"name": "model_crossover", "figure": "model.model_crossover_mhz", "max": 6, "unit": "MHz"},
    "model_loop_gain": {"name": "model_loop_gain", "figure": "model_loop.dc_gain_db", "min": 60, "unit": "dB"},
}


def value(row, where, number, unit, netlist):
    return {"row": row, "where": where, "value": str(number), "unit": unit, "netlist": netlist}


def sources(text):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ")[-1].rstrip(" |")
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Row")}


@pytest.mark.parametrize("netlist, cell, transistors, model", [
    ("configured", DRAWN, "extracted", "model, fitted to the extracted macro"),
    ("layout", SCHEMATIC, "extracted", "model, fitted to the extracted macro"),
    ("schematic", DRAWN, "schematic", "model, fitted to the schematic"),
    ("configured", SCHEMATIC, "schematic", "model, fitted to the schematic"),
])
def test_from_column_follows_the_run(netlist, cell, transistors, model):
    values = [value("settling", "tt", 0.66, "us", netlist), value("model_crossover", "tt", 2.9, "MHz", netlist),
              value("model_loop_gain", "ff_hot", 70, "dB", netlist)]
    found = sources(table(values, ROWS, cell, "signoff run x.toml"))
    assert found == {"settling": transistors, "model_crossover": model, "model_loop_gain": model}


def test_unmeasured_row():
    found = sources(table([value("settling", "tt", 0.66, "us", "configured")], ROWS, DRAWN, "run"))
    assert found["model_crossover"] == "not measured"


@pytest.mark.parametrize("row, label", [
    ({"samples": 30, "statistic": "3sigma"}, "tt, 3 sigma of 30 samples"),
    ({"samples": 30}, "tt, every one of 30 samples"),
    ({"samples": 12, "statistic": "sigma"}, "tt, sigma of 12 samples"),
    ({}, "tt"),
])
def test_where_names_the_statistic(row, label):
    rows = {"wake": {"name": "wake", "figure": "wake.wake_us", "max": 10, "unit": "us", **row}}
    text = table([value("wake", "tt", 1.2, "us", "configured")], rows, DRAWN, "run")
    assert f"| {label} | extracted |" in text


def test_where_names_a_moved_supply_and_temperature():
    rows = {"wake": {"name": "wake", "figure": "wake.wake_us", "max": 10, "unit": "us"}}
    values = [value("wake", "tt temp=-40 vdd=1.98", 1.5, "us", "configured"),
              value("wake", "ss_cold ramp_us=1 temp=-40 vdd=1.98", 1.9, "us", "configured"),
              value("wake", "ff_cold temp=125", 1.1, "us", "configured"), value("wake", "ff_hot level=0.5", 1.0, "us", "configured")]
    assert "| ff_cold at 125 C, ff_hot, ss_cold at 1.98 V and -40 C, tt at 1.98 V and -40 C | extracted |" in table(
        values, rows, DRAWN, "run")
    assert row_figure(values, "wake", "greatest", corner=True) == "ss_cold at 1.98 V and -40 C"


def test_unknown_netlist_fails():
    with pytest.raises(DatasheetError, match="'spice'"):
        table([value("settling", "tt", 0.66, "us", "spice")], ROWS, DRAWN, "run")


def test_mixed_netlists_fail():
    values = [value("settling", "tt", 0.66, "us", "configured"), value("settling", "ss_cold", 1.1, "us", "schematic")]
    with pytest.raises(DatasheetError, match="mixes"):
        run_word(values, DRAWN)


# FIGURES IN THE TEXT

FIGURES = [
    value("off_pad_leak", "tt", 0.002007, "uA", "configured"),
    value("off_pad_leak", "ff_hot", 0.00908, "uA", "configured"),
    value("off_pad_leak", "ss_cold", 0.001661, "uA", "configured"),
    value("psrr", "tt", 44.56, "dB", "configured"),
    value("offset", "tt level=0.17, 3sigma of 30 samples", -4.2, "mV", "configured"),
    value("offset", "tt level=0.5, 3sigma of 30 samples", 5.3, "mV", "configured"),
]


def test_row_figures():
    assert row_figure(FIGURES, "off_pad_leak", "greatest") == "0.00908"
    assert row_figure(FIGURES, "off_pad_leak", "greatest", unit="nA") == "9.08"
    assert row_figure(FIGURES, "off_pad_leak", "greatest", corner=True) == "ff_hot"
    assert row_figure(FIGURES, "off_pad_leak", "least", corner=True) == "ss_cold"
    assert row_figure(FIGURES, "off_pad_leak", "tt", unit="pA") == "2007.0"
    assert row_figure(FIGURES, "psrr", "tt") == "44.6"


@pytest.mark.parametrize("name, statistic, unit, message", [
    ("thd", "tt", None, "no value of the row thd"),
    ("offset", "tt", None, "2 values at tt"),
    ("psrr", "tt", "dBc", "unknown unit dB"),
    ("off_pad_leak", "tt", "mV", "cannot give uA in mV"),
])
def test_row_figure_fails(name, statistic, unit, message):
    with pytest.raises(DatasheetError, match=message):
        row_figure(FIGURES, name, statistic, unit=unit)


def test_fill_leaves_no_placeholder():
    text = fill("{{psrr.tt}} dB at tt, {{off_pad_leak.greatest in nA}} nA at {{off_pad_leak.greatest_corner}}, {{RUN}}",
                {"RUN": "make x"}, FIGURES)
    assert text == "44.6 dB at tt, 9.08 nA at ff_hot, make x"
    with pytest.raises(DatasheetError, match="no figure for {{WAKE}}"):
        fill("{{RUN}} {{WAKE}}", {"RUN": "make x"}, FIGURES)


def test_wake_excursion_from_post_logs(tmp_path):
    for corner, excursion in (("tt", 0.31), ("ff_cold", 0.572842), ("ss_cold", 0.2)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "post.log").write_text(f"wake_us = 1.8\nwake_excursion_v = {excursion}\n# worst\n")
    assert bench_figures(tmp_path, "wake_excursion_v") == {"ff_cold": 0.572842, "ss_cold": 0.2, "tt": 0.31}
    (tmp_path / "tt" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="0 wake_excursion_v lines"):
        bench_figures(tmp_path, "wake_excursion_v")


def test_bench_without_runs_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no runs of the bench"):
        bench_figures(tmp_path / "wake", "wake_excursion_v")


# INPUT KICK

def kicked_step(rise_kick, fall_kick, tau=0.2e-6):
    """Steps at 4 and 8 us through a 10 ns ramp, the pin running past each new level by its kick."""
    time = np.arange(0, 12e-6, 1e-9)
    low, high = VDD / 2 - 0.5, VDD / 2 + 0.5
    pin = low + np.clip((time - 4e-6) / 10e-9, 0, 1) - np.clip((time - 8e-6) / 10e-9, 0, 1)
    for at, kick in ((4e-6, rise_kick), (8e-6, -fall_kick)):
        after = np.clip(time - at, 0, None) / tau
        pin += kick * after * np.exp(1 - after)
    return {"time": time, "v(in)": pin}


def test_input_kicks():
    record = kicked_step(0.018, 0.037)
    kicks = input_kicks(record["time"], record["v(in)"])
    assert [direction for direction, _ in kicks] == ["rising", "falling"]
    assert kicks[0][1] == pytest.approx(0.018, rel=1e-3)
    assert kicks[1][1] == pytest.approx(0.037, rel=1e-3)


def test_input_without_kick():
    record = kicked_step(0, 0)
    assert [kick for _, kick in input_kicks(record["time"], record["v(in)"])] == [0, 0]


def test_input_without_step():
    with pytest.raises(DatasheetError, match="no step"):
        input_kicks(np.linspace(0, 1e-6, 11), np.full(11, 0.9))


def test_kick_figures(tmp_path):
    for corner, kicks in (("tt", (0.017, 0.017)), ("ss_hot", (0.0175, 0.0366)), ("ff_cold", (0.0138, 0.0046))):
        (tmp_path / corner).mkdir()
        write_raw(tmp_path / corner / "settle.raw", [(TRAN, kicked_step(*kicks))])
    assert kick_figures(tmp_path) == {"KICK": "36.6", "KICK_STEP": "falling", "KICK_CORNER": "ss_hot",
                                      "KICK_OTHER": "13.8 to 17.5", "KICK_OTHER_STEP": "rising"}


def test_kick_without_raw(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(DatasheetError, match="raw file is missing"):
        kick_figures(tmp_path)


# LEF

def test_macro_size_and_pins():
    macro = read_macro(CASES / "abstract.lef", "lysbuf")
    assert (macro.width, macro.height) == (40, 20)
    assert list(macro.pins) == ["in", "en", "pad", "vdd", "vss"]
    assert [(pin.direction, pin.use) for pin in macro.pins.values()][2:4] == [("OUTPUT", "SIGNAL"), ("INOUT", "POWER")]
    assert macro.pins["vdd"].shapes == [("met4", (11, 10, 13, 12)), ("met3", (5, 0, 9, 2))]


@pytest.mark.parametrize("pin, expected", [
    ("in", ("met3", "left edge, y = 12.25 um")),
    ("en", ("met2", "top edge, x = 12 um")),
    ("pad", ("met3", "right edge, y = 6 um")),
    ("vdd", ("met3", "bottom edge, x = 7 um")),
    ("vss", ("met3", "inside, x = 21 um, y = 10 um")),
])
def test_pin_placement(pin, expected):
    macro = read_macro(CASES / "abstract.lef", "lysbuf")
    assert placement(macro, macro.pins[pin]) == expected


def test_other_macro_of_the_file():
    macro = read_macro(CASES / "abstract.lef", "other")
    assert (macro.width, list(macro.pins)) == (5, ["in"])


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 40.000 BY 20.000 ;\n", "", "MACRO lysbuf has no SIZE"),
    ("SIZE 40.000 BY 20.000", "SIZE 40.000 20.000", "SIZE must read"),
    ("        RECT 37.000 3.000 39.000 5.000 ;\n", "", "pin pad has no PORT geometry"),
    ("RECT 19.000 7.000 21.000 9.000 ;", "RECT 19.000 7.000 21.000 9.000", "holds a word that is not a number"),
    ("RECT -1.000 -2.000 39.000 18.000 ;", "RECT -1.000 -2.000 39.000 18.000", "has no closing ;"),
    ("MACRO lysbuf", "MACRO buffer", "no MACRO lysbuf"),
])
def test_damaged_lef(tmp_path, old, new, message):
    text = (CASES / "abstract.lef").read_text()
    assert old in text
    (tmp_path / "x.lef").write_text(text.replace(old, new))
    with pytest.raises(AbstractError, match=message):
        read_macro(tmp_path / "x.lef", "lysbuf")


def test_missing_lef(tmp_path):
    with pytest.raises(AbstractError, match="cannot read"):
        read_macro(tmp_path / "x.lef", "lysbuf")


# GATE AREA

NETLISTS = [CASES / "gates_top.sp", CASES / "gates_stage.sp"]


def test_gate_area_through_instances():
    # in: 4 x 1 and 1 x 0.5 x 3 in the stage, 2 x 0.5 x 2 in the top; en: 0.5 x 0.15 and 3 x 0.5
    assert pin_gate_area(NETLISTS, "lysbuf", "in") == pytest.approx(7.5)
    assert pin_gate_area(NETLISTS, "lysbuf", "en") == pytest.approx(1.575)


def test_pin_beyond_gates_fails():
    with pytest.raises(NetlistError, match="pad reaches xp in stage, .*xr in stage, xm3 in lysbuf"):
        pin_gate_area(NETLISTS, "lysbuf", "pad")


@pytest.mark.parametrize("paths, pin, message", [
    (NETLISTS[:1], "in", "calls stage, which no netlist defines"),
    (NETLISTS[1:], "in", "no subcircuit lysbuf"),
    (NETLISTS, "sns", "lysbuf has no port sns"),
])
def test_gate_area_fails(paths, pin, message):
    with pytest.raises(NetlistError, match=message):
        pin_gate_area(paths, "lysbuf", pin)


def test_gate_area_needs_plain_numbers(tmp_path):
    (tmp_path / "top.sp").write_text((CASES / "gates_top.sp").read_text().replace("w=2 l=0.5", "w={wn} l=0.5"))
    with pytest.raises(NetlistError, match="w={wn} is not a plain number"):
        pin_gate_area([tmp_path / "top.sp", NETLISTS[1]], "lysbuf", "in")


def test_pin_table():
    lines = pin_table(read_macro(CASES / "abstract.lef", "lysbuf"), NETLISTS).splitlines()
    assert lines[0] == "| Pin | Direction | Function | Layer | Position | Gate area (um2) |"
    assert lines[2] == "| in | input | monitor node, 0 to VDD | met3 | left edge, y = 12.25 um | 7.5 |"
    assert lines[3].endswith("| met2 | top edge, x = 12 um | 1.575 |")
    assert lines[4].startswith("| pad | output |") and lines[4].endswith(" | - |")
    assert lines[5].startswith("| vdd | supply |")
    assert lines[6].startswith("| vss | ground |")


def test_pin_table_needs_the_datasheet_pins(tmp_path):
    text = (CASES / "abstract.lef").read_text().replace("PIN vss", "PIN gnd").replace("END vss", "END gnd")
    (tmp_path / "x.lef").write_text(text)
    with pytest.raises(DatasheetError, match="differ in gnd, vss"):
        pin_table(read_macro(tmp_path / "x.lef", "lysbuf"), NETLISTS)


# COMMAND LINE

def datasheet(tmp_path, lef, damage=None):
    spec = tmp_path / "spec"
    (spec / "swing").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "settling,tt,0.66,us,configured\nwake_up,ss_cold,3.007,us,configured\n"
                                     "psrr_corners,tt,44.56,dB,configured\nground_rejection,tt,30.58,dB,configured\n")
    write_samples(spec / "swing", "tt", [0.1, -0.1, 0.05])
    (spec / "wake" / "ff_cold").mkdir(parents=True)
    (spec / "wake" / "ff_cold" / "post.log").write_text("wake_excursion_v = 0.572842\n")
    (spec / "settle" / "ss_hot").mkdir(parents=True)
    write_raw(spec / "settle" / "ss_hot" / "settle.raw", [(TRAN, kicked_step(0.0175, 0.0366))])
    write_command_logs(spec)
    (tmp_path / "config.toml").write_text('[[cell]]\nname = "lysbuf"\nlayout = "build/gds/lysbuf.gds"\n\n'
                                          '[[spec]]\nname = "settling"\nfigure = "settle.settle_us"\nmax = 1.5\n'
                                          'unit = "us"\n')
    write_input_runs(tmp_path / "input", corners=["tt", "ss_cold"])
    (tmp_path / "sheet.md.in").write_text(
        "{{PINS}}\n\nThe macro is {{SIZE}}. Wake-up takes {{wake_up.greatest}} us at {{wake_up.greatest_corner}}, "
        "the pad runs {{WAKE_EXCURSION}} V past at {{WAKE_EXCURSION_CORNER}}, and in is kicked by {{KICK}} mV "
        "({{NETLIST}}, `{{RUN}}`). The in pin loads the source with {{INPUT_CAP}} pF.\n\n{{ROWS}}\n\n"
        "{{GAIN_ERROR_YIELD}}\n\n{{REJECTION}}\n\n{{MODEL}}\n\n{{INPUT_LOADING}}\n")
    command = [sys.executable, str(ROOT / "datasheet" / "build.py"), str(tmp_path / "sheet.md.in"),
               "--spec", str(spec), "--config", str(tmp_path / "config.toml"), "--run", "signoff run x.toml",
               "--lef", str(lef), "--netlists", *map(str, NETLISTS), "--input", str(tmp_path / "input"),
               "--input-run", "signoff sim x.toml input"]
    if damage:
        damage()
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def test_command_line(tmp_path):
    result = datasheet(tmp_path, CASES / "abstract.lef")
    assert result.returncode == 0, result.stderr
    assert "The macro is 40 x 20 um. Wake-up takes 3.01 us at ss_cold, the pad runs 0.573 V past at ff_cold, " \
           "and in is kicked by 36.6 mV (extracted, `signoff run x.toml`)." in result.stdout
    assert "| settling | at most 1.5 us | 0.66 | 0.66 | 0.66 | tt | extracted |" in result.stdout
    assert "Samples of the swing bench in `signoff run x.toml` (extracted)." in result.stdout
    assert "| tt | 44.6 | 30.6 |" in result.stdout
    assert "| Crossover at 0.17 of VDD | MHz | 5.5 / 4.5 | 5.5 / 4.5 | model_loop_agreement |" in result.stdout
    assert "The in pin loads the source with 0.61 to 0.70 pF." in result.stdout
    assert "| 0.5 | 0.65 | 0.66 |" in result.stdout
    assert "from the input bench in `signoff sim x.toml input` (extracted)." in result.stdout


def test_command_line_with_a_bad_input_run(tmp_path):
    result = datasheet(tmp_path, CASES / "abstract.lef", damage=lambda: (tmp_path / "input" / "tt_level_0.5" / "run.log").unlink())
    assert result.returncode != 0
    assert "tt_level_0.5/run.log is missing" in result.stderr
    assert not result.stdout


def test_command_line_without_lef(tmp_path):
    result = datasheet(tmp_path, tmp_path / "lysbuf.lef")
    assert result.returncode != 0
    assert f"{tmp_path / 'lysbuf.lef'} is missing: make layout writes it" in result.stderr
    assert not result.stdout


# REJECTION

REJECTION = [value("psrr_corners", "tt", 44.56, "dB", "configured"), value("psrr_corners", "ss_cold", 41.38, "dB", "configured"),
             value("ground_rejection", "ss_cold", 27.7, "dB", "configured"),
             value("ground_rejection", "tt", 30.58, "dB", "configured")]


def test_rejection_table_pairs_each_corner():
    lines = rejection_table(REJECTION, "signoff run signoff/lysbuf.toml", "extracted").splitlines()
    assert "| tt | 44.6 | 30.6 |" in lines
    assert "| ss_cold | 41.4 | 27.7 |" in lines


@pytest.mark.parametrize("dropped, message", [("ground_rejection", "no value of the row ground_rejection"),
                                              ("psrr_corners", "no value of the row psrr_corners")])
def test_rejection_table_needs_both_rows(dropped, message):
    with pytest.raises(DatasheetError, match=message):
        rejection_table([value for value in REJECTION if value["row"] != dropped], "run", "extracted")


def test_rejection_table_needs_both_at_each_corner():
    with pytest.raises(DatasheetError, match="only one of the two rejection rows at ss_cold"):
        rejection_table([value for value in REJECTION if value["row"] != "ground_rejection" or value["where"] != "ss_cold"],
                        "run", "extracted")


# MODEL TABLE

def write_command_logs(spec, corners=("tt", "ss_cold")):
    """Every compared figure in the model and thd benches' logs, the model's 1 above the macro's."""
    for number, (_, _, name, bench, _) in enumerate(MODEL_CONDITIONS):
        for corner in corners if bench == "model" else ("tt",):
            log = spec / bench / corner / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            with log.open("a") as handle:
                handle.write(f"model_{name} = {number + 1.5}\nmacro_{name} = {number + 0.5}\n# parameter a0 = 7000\n")


def test_model_table_sets_model_beside_macro(tmp_path):
    write_command_logs(tmp_path)
    lines = model_table(tmp_path, "signoff run signoff/lysbuf.toml", "extracted").splitlines()
    assert lines[0] == "| Condition | Unit | tt | ss_cold | Row |"
    assert "| Pad minus in at 0.3 of VDD | mV | 1.5 / 0.5 | 1.5 / 0.5 | model_offset_agreement |" in lines
    assert "| THD, 0.4 Vpp at 100 kHz | dBc | 13.5 / 12.5 | - | model_thd_agreement |" in lines
    assert len([line for line in lines if line.startswith("| ") and " / " in line]) == len(MODEL_CONDITIONS)


def test_model_table_needs_every_figure(tmp_path):
    write_command_logs(tmp_path)
    log = tmp_path / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("macro_settle_fall_us", "macro_settle_us"))
    with pytest.raises(DatasheetError, match="0 macro_settle_fall_us lines"):
        model_table(tmp_path, "run", "extracted")


def test_model_table_without_the_model_bench(tmp_path):
    with pytest.raises(DatasheetError, match="no runs of the bench"):
        model_table(tmp_path, "run", "extracted")


# INPUT LOADING

LOADING = {"tt": {0.1: 0.612, 0.5: 0.655}, "ss_hot": {0.1: 0.701, 0.5: 0.598}}


def test_loading_table_rows_are_levels():
    text = loading_table(LOADING, "signoff sim x.toml input --at level=0.1,0.5")
    lines = text.splitlines()
    assert lines[0] == "| Input level (of VDD) | tt | ss_hot |"
    assert lines[2] == "| 0.1 | 0.61 | 0.70 |"
    assert lines[3] == "| 0.5 | 0.66 | 0.60 |"
    assert lines[-1].endswith("(extracted).")
    assert loading_table(LOADING, "signoff sim x.toml input --schematic").endswith("(schematic).")


def test_loading_range_over_corners_and_levels():
    assert loading_range(LOADING) == "0.60 to 0.70"
    assert loading_range({"tt": {0.1: 0.7, 0.5: 0.6}, "ss_hot": {0.1: 0.65, 0.5: 0.61}}) == "0.60 to 0.70"
