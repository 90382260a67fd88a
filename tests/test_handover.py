import math
import os
import subprocess
import sys

import numpy as np
import pytest

from lysbuf_meas import handover
from lysbuf_meas.handover import (CASES, Case, Point, ProbeError, adder_buffered, edited, figures, flatten,
                                  mirror_buffered, switch_dc)
from lysbuf_meas.loop import SPLIT, split_netlist
from lysbuf_meas.raw import RawError
from test_benches import CASES as CASE_FOLDER, ROOT
from test_loop import AC, injection_runs, three_pole
from test_raw import write_raw

SENSE, GATES = SPLIT


def flat_case(name="handover_flat.sp", change=None):
    text = (CASE_FOLDER / name).read_text()
    if change:
        text = change(text)
    return flatten(split_netlist(text)[0])


def element(text, name):
    found = [line.split() for line in text.splitlines() if line.split() and line.split()[0] == name]
    assert len(found) == 1, name
    return found[0]


def fill(point, currents, voltages):
    """Operating values by meter net and gate net, as the metered run would give them."""
    for key in point.meters:
        point.values[("i",) + key] = currents[key[1]]
    for net in point.nets:
        point.values[("v", net)] = voltages[net]


# FLATTENING

def test_flat_extraction_stays_as_it_is():
    flat = flat_case()
    assert [tokens[0] for tokens in flat.elements][:3] == ["X0", "X1", "X2"]
    assert flat.ports == ["in", "en", "pad", "vdd", "vss", SENSE, GATES]
    assert element(flat.text(), "X2")[1:5] == ["xin_cn1", GATES, "xin_tailp", "xin_tailp"]


def test_schematic_takes_the_extraction_names():
    flat = flat_case("handover_hierarchy.sp")
    text = flat.text()
    assert element(text, "xmsw_xin")[1:] == ["xin_swd", "vsw", "xin_tailp", "xin_tailp", "sky130_fd_pr__pfet_01v8_lvt",
                                            "w=28", "l=1", "ad=8.12", "as=8.12", "pd=56.58", "ps=56.58"]
    assert element(text, "xmp2_xin")[1:5] == ["xin_cn1", GATES, "xin_tailp", "xin_tailp"]
    assert element(text, "xmn5_xin")[1:5] == ["xin_cn1", "na", "vss", "vss"]
    assert element(text, "cwire_xin")[1:3] == ["xin_addp", "vss"]
    assert element(text, "xrsense_xprot")[1:4] == ["pad", SENSE, "vss"]
    assert not any(tokens[0].lower() in ("xin", "xprot") for tokens in flat.elements)

    # the same probes find the same devices in both forms
    for name in ("handover_flat.sp", "handover_hierarchy.sp"):
        flat = flat_case(name)
        assert len(flat.select("switch", "p", "vsw", end="xin_tailp")) in (1, 2)
        assert len(flat.select("copies", "p", "xin_addp", end="vdd", away="xin_addp")) in (2, 3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt sense pad sns vss", ".subckt sense pad sns vss params: r=2k"),
     "sense takes parameters"),
    (lambda text: text.replace("cwire addp vss 12f", "ewire addp vss tailp vss 2"), "no rule for its nodes"),
    (lambda text: text.replace("cwire addp vss 12f", ".param wire=12f"), "holds a .param line"),
])
def test_flattening_refuses(change, message):
    with pytest.raises(ProbeError, match=message):
        flat_case("handover_hierarchy.sp", change)


# EDITS

def test_switch_replaced_by_its_current():
    flat = flat_case()
    point = Point()
    edit = switch_dc(flat, point)
    fill(point, {"xin_swd": 5.5e-6}, {})
    text, count = edited(flat, edit, "switch_dc")
    assert count == 2
    names = [line.split()[0] for line in text.splitlines() if line.split()]
    assert "X3" not in names and "X4" not in names
    assert element(text, "iprobe_switch")[1:] == ["xin_tailp", "xin_swd", "dc", "5.5e-06"]
    assert element(text, "X5")[1:3] == ["xin_swd", "xin_swd"]


def test_adder_gates_driven_by_a_buffer():
    flat = flat_case()
    text, count = edited(flat, adder_buffered(flat, Point()), "adder_buffered")
    assert count == 4
    for name in ("X12", "X13", "X14", "X15"):
        assert element(text, name)[2] == "probe_adder_buffer"
    assert element(text, "X12")[1] == "xin_addp"
    assert element(text, "eprobe_adder")[1:] == ["probe_adder_buffer", "0", "xin_addp", "0", "1"]
    assert element(text, "X10")[1:3] == ["xin_addp", "xin_swd"]


def test_mirror_buffer_on_the_schematic():
    flat = flat_case("handover_hierarchy.sp")
    text, count = edited(flat, mirror_buffered(flat, Point()), "mirror_buffered")
    assert count == 2
    assert element(text, "xmn5_xin")[1:3] == ["xin_cn1", "probe_mirror_buffer"]
    assert element(text, "xmn6_xin")[1:3] == ["cn", "probe_mirror_buffer"]
    assert element(text, "eprobe_mirror")[1:] == ["probe_mirror_buffer", "0", "na", "0", "1"]


@pytest.mark.parametrize("probe, drop, message", [
    (switch_dc, ("X3 ", "X4 "), "no current switch found"),
    (adder_buffered, ("X10 ", "X11 ", "X12 ", "X13 ", "X14 ", "X15 "), "no adder found: no MOS gate on xin_addp"),
    (mirror_buffered, ("X16 ", "X17 "), "no summing mirror found: no MOS gate on na"),
])
def test_probe_that_finds_nothing(probe, drop, message):
    flat = flat_case(change=lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(drop)))
    with pytest.raises(ProbeError, match=message):
        probe(flat, Point())


def test_edit_that_changes_nothing():
    flat = flat_case()
    with pytest.raises(ProbeError, match="tail_off: the edit changed nothing"):
        edited(flat, lambda elements: 0, "tail_off")


def test_probe_nets_already_taken():
    flat = flat_case(change=lambda text: text.replace("Cw1 xin_addp vss", "Cw1 probe_adder_buffer vss"))
    with pytest.raises(ProbeError, match="already has a net probe_adder_buffer"):
        adder_buffered(flat, Point())


# FIGURES

def write_case(folder, loop):
    frequency = np.logspace(1, 9, 641)
    folder.mkdir(parents=True, exist_ok=True)
    voltage_return, voltage_forward, current_return = injection_runs(loop(frequency), frequency)
    write_raw(folder / "loop_voltage.raw", [(AC, {"frequency": frequency + 0j, f"v({SENSE})": voltage_return,
                                                  f"v({GATES})": voltage_forward})])
    write_raw(folder / "loop_current.raw", [(AC, {"frequency": frequency + 0j, "i(vprobe)": current_return})])


def values(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("#")}


def extra_pole(frequency, pole=10e6):
    return three_pole(frequency) / (1 + 1j * frequency / pole)


def test_figures_of_a_probe_with_an_extra_pole(tmp_path):
    write_case(tmp_path / "plain", three_pole)
    write_case(tmp_path / "slow", extra_pole)
    write_case(tmp_path / "fast", lambda frequency: three_pole(frequency, second=4e6))
    found = values(figures(tmp_path, ["plain", "slow", "fast"]))

    # 1000 / ((1 + jf/1 kHz)(1 + jf/2 MHz)^2) crosses at 0.8477 MHz with 44.13 deg of margin
    assert found["plain_crossover_mhz"] == pytest.approx(0.8477, rel=2e-3)
    assert found["plain_phase_margin_deg"] == pytest.approx(44.13, abs=0.05)
    assert found["plain_phase_deg"] == pytest.approx(44.13 - 180, abs=0.05)
    assert found["plain_phase_at_plain_deg"] == found["plain_phase_deg"]

    # a pole at 10 MHz lags 4.85 deg at the plain crossover; faster poles lead there
    lag = math.degrees(math.atan(0.8477 / 10))
    assert found["slow_phase_at_plain_deg"] == pytest.approx(found["plain_phase_deg"] - lag, abs=0.05)
    # its own crossover falls a little, where the pole lags less
    assert found["slow_crossover_mhz"] < found["plain_crossover_mhz"]
    assert found["plain_phase_margin_deg"] - lag < found["slow_phase_margin_deg"] < found["plain_phase_margin_deg"] - 4
    assert found["fast_phase_at_plain_deg"] > found["plain_phase_deg"] + 20
    assert found["fast_phase_margin_deg"] == pytest.approx(180 + found["fast_phase_deg"], abs=0.011)


def test_figures_of_a_probe_that_loses_the_crossover(tmp_path):
    write_case(tmp_path / "plain", three_pole)
    write_case(tmp_path / "weak", lambda frequency: three_pole(frequency, gain=0.5))
    lines = figures(tmp_path, ["plain", "weak"])
    assert "# weak: the loop gain never falls through 0 dB between 10 and 1e+09 Hz" in lines
    assert not any(line.startswith("weak_") for line in lines)


@pytest.mark.parametrize("name", ["plain/loop_voltage.raw", "slow/loop_current.raw"])
def test_figures_with_a_record_missing(tmp_path, name):
    write_case(tmp_path / "plain", three_pole)
    write_case(tmp_path / "slow", extra_pole)
    (tmp_path / name).unlink()
    with pytest.raises(RawError, match="raw file is missing"):
        figures(tmp_path, ["plain", "slow"])


def test_figures_with_a_garbled_record(tmp_path):
    write_case(tmp_path / "plain", three_pole)
    write_case(tmp_path / "slow", extra_pole)
    path = tmp_path / "slow" / "loop_voltage.raw"
    path.write_bytes(path.read_bytes().replace(b"v(sns_gates)", b"v(sns_other)"))
    with pytest.raises(RawError, match="not found"):
        figures(tmp_path, ["plain", "slow"])


def test_figures_need_the_plain_case_first(tmp_path):
    with pytest.raises(ProbeError, match="plain case must come first"):
        figures(tmp_path, ["slow", "plain"])


# BENCH

def run_bench(folder, netlist="handover_toy.sp"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(CASE_FOLDER / "handover_toy_header.sp"),
                       SIGNOFF_NETLIST=str(CASE_FOLDER / netlist), SIGNOFF_VDD="1.8", SIGNOFF_LEVEL="0.5")
    return subprocess.run([sys.executable, "-m", "lysbuf_meas.handover"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def toy_cases():
    return [case for case in CASES if case.name in ("plain", "switch_dc", "adder_buffered")]


def test_bench_on_a_toy_follower(tmp_path):
    lines = handover.measure(tmp_path, CASE_FOLDER / "handover_toy_header.sp", CASE_FOLDER / "handover_toy.sp",
                             1.8, 0.5, toy_cases())
    assert lines[0] == "# moved 1 gates from sns"
    found = values(lines)

    # 1 mS from 10 kOhm against 0.5 V: (1.8 - v) / 10k = 1 mS (v - 0.5), 118.18 uA
    source = element((tmp_path / "switch_dc" / "netlist.spice").read_text(), "iprobe_switch")
    assert source[1:4] == ["xin_tailp", "xin_swd", "dc"]
    assert float(source[4]) == pytest.approx(1.3e-3 / 11, rel=1e-5)

    # the buffer drives the copy's gate, and the switch and adder lie outside the loop
    copy = (tmp_path / "adder_buffered" / "netlist.spice").read_text()
    assert element(copy, "xcopy")[2] == "probe_adder_buffer"
    for name in ("switch_dc", "adder_buffered"):
        for figure in ("phase_margin_deg", "gain_margin_db", "crossover_mhz"):
            assert found[f"{name}_{figure}"] == pytest.approx(found[f"plain_{figure}"], rel=1e-3)


def test_bench_fails_on_a_probe_that_moves_the_bias(tmp_path):
    moved = Case("switch_off", lambda flat, point: handover.gates_to(
        flat.select("switch", "p", "vsw", end="xin_tailp"), "vdd"), True, "switch gate at vdd")
    with pytest.raises(ProbeError, match="switch_off: cp moved"):
        handover.measure(tmp_path, CASE_FOLDER / "handover_toy_header.sp", CASE_FOLDER / "handover_toy.sp",
                         1.8, 0.5, [CASES[0], moved])


def test_bench_without_the_probes_nets(tmp_path):
    run = run_bench(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "no summing mirror found: no MOS gate on na" in run.stderr
