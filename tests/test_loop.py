import math
import os
import subprocess
import sys

import numpy as np
import pytest

from lysbuf_meas.loop import (DC_FREQUENCY, SPLIT, LoopError, closed_loop_formula, double_injection, figures,
                              margins, split_netlist)
from lysbuf_meas.raw import RawError
from test_benches import CASES, ROOT
from test_raw import write_raw

AC = "AC Analysis"
SENSE, GATES = SPLIT


def lines_of(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def line_named(text, name):
    found = [words for words in lines_of(text) if words[0].lower() == name.lower()]
    assert len(found) == 1, name
    return found[0]


# SPLITTER

def test_split_of_a_flat_extraction():
    text, moved = split_netlist((CASES / "split_flat.sp").read_text())
    assert moved == 4
    assert line_named(text, ".subckt")[2:] == ["in", "en", "pad", "vdd", "vss", SENSE, GATES]

    # the pairs' gates, one of them on a continued line and one in capitals
    for name in ("X0", "X1", "X5", "M8"):
        assert line_named(text, name)[2] == GATES
    assert line_named(text, "X1")[-1] == "l=2"
    assert line_named(text, "X5")[-2:] == ["w=16", "l=2"]

    # clamp drains, the sense resistor, the wire capacitance and a net of a similar name stay
    assert line_named(text, "X2")[1:5] == ["sns", "vdd", "vdd", "vdd"]
    assert line_named(text, "X3")[1:5] == ["sns", "vss", "vss", "vss"]
    assert line_named(text, "M9")[1:5] == ["sns", "vss", "vss", "vss"]
    assert line_named(text, "X4")[1:3] == ["pad", "sns"]
    assert line_named(text, "X6")[2] == "sns2"
    assert line_named(text, "Cw1")[1] == "sns" and line_named(text, "Cw2")[1] == "sns"
    assert sum(GATES in words for words in lines_of(text)) == 5


def test_split_of_a_hierarchy():
    text, moved = split_netlist((CASES / "split_hierarchy.sp").read_text())

    # input: 2 gates through inn, a top-level gate, and 2 through each mixed instance
    assert moved == 7
    assert line_named(text, "xin")[1:3] == ["in", GATES]
    assert line_named(text, "xmn")[1:3] == ["drv", GATES]

    # protect reaches only the resistor and a clamp drain, so it stays on sns
    assert line_named(text, "xprot")[1:4] == ["drv", "pad", "sns"]
    assert line_named(text, "xclamp")[1] == "sns"

    # mixed reaches a gate and a drain, so both instances take one copy with the gate side split off
    copy = "mixed_a_gates"
    assert line_named(text, "xmix1")[1:] == ["sns", "bias1", "vdd", "vss", GATES, copy]
    assert line_named(text, "xmix2")[1:] == ["sns", "bias2", "vdd", "vss", GATES, copy]
    body = text.split(f".subckt {copy}")
    assert len(body) == 2
    body = body[1].split(f".ends {copy}")[0]
    assert body.split("\n")[0].split() == ["a", "bias", "vdd", "vss", "a_gates", "params:", "w=1"]
    inner = lines_of(body)
    assert [words[:3] for words in inner if words[0] == "xg1"] == [["xg1", "d", "a_gates"]]
    assert [words[:3] for words in inner if words[0] == "xd1"] == [["xd1", "a", "bias"]]
    assert [words[:2] for words in inner if words[0] == "xnest"] == [["xnest", "a_gates"]]

    # the original subcircuits are left as they were
    original = (CASES / "split_hierarchy.sp").read_text()
    for name in ("input", "protect", "mixed", "nested"):
        block = f".subckt {name} " + original.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
        assert block in text


def test_split_with_nothing_on_sense():
    text = (CASES / "split_flat.sp").read_text().replace(" sns ", " other ").replace(" SNS ", " other ")
    with pytest.raises(LoopError, match="no gate moved"):
        split_netlist(text)


def test_split_with_only_clamps_on_sense():
    text = (CASES / "split_hierarchy.sp").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("xin ", "xmix", "xmn ")))
    with pytest.raises(LoopError, match="no gate moved"):
        split_netlist(text)


@pytest.mark.parametrize("change, message", [
    (("X6 drv sns2", f"X6 drv {GATES}"), f"already has a net {GATES}"),
    ((".subckt lysbuf in", ".subckt buffer in"), "no subcircuit lysbuf"),
])
def test_split_refuses(change, message):
    text = (CASES / "split_flat.sp").read_text().replace(*change)
    with pytest.raises(LoopError, match=message):
        split_netlist(text)


def test_split_of_an_instance_with_the_wrong_node_count():
    text = (CASES / "split_hierarchy.sp").read_text().replace("xprot drv pad sns vdd vss", "xprot drv pad sns vdd")
    with pytest.raises(LoopError, match="connects 4 nodes to the 5 ports of protect"):
        split_netlist(text)


# INJECTION

def three_pole(frequency, gain=1000.0, first=1e3, second=2e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second) ** 2)


def injection_runs(loop, frequency, output=10e-6, capacitance=2e-12):
    """The probe's readings in both runs at a break where a unilateral loop has admittances on either side.

    The forward side is a capacitor, the return side a conductance and a transadmittance chosen so
    that G / (Yo + Yi) is the loop gain asked for. 2 pF and 10 uS are equal at 0.8 MHz, near the
    crossover, where either run alone is far from the loop gain."""
    inward = 2j * math.pi * frequency * capacitance
    transfer = loop * (output + inward)
    total = output + transfer + inward
    voltage_return = -(transfer + inward) / total
    voltage_forward = output / total
    current_return = (output + transfer) / total
    return voltage_return, voltage_forward, current_return


def test_double_injection_gives_the_loop_gain():
    frequency = np.logspace(1, 9, 321)
    loop = three_pole(frequency)
    voltage_return, voltage_forward, current_return = injection_runs(loop, frequency)
    np.testing.assert_allclose(double_injection(voltage_return, voltage_forward, current_return), loop, rtol=1e-7)

    # Either run alone misses by more than 30% where the loop crosses over
    near = (frequency > 3e5) & (frequency < 3e6)
    alone = [-voltage_return / voltage_forward, current_return / (1 - current_return)]
    for estimate in alone:
        assert np.all(np.abs(estimate[near] / loop[near] - 1) > 0.3)

    # a current read with the wrong sign is no loop gain
    wrong = double_injection(voltage_return, voltage_forward, -current_return)
    assert np.max(np.abs(wrong / loop - 1)) > 0.5


def test_closed_loop_formula_of_a_differential_amplifier():
    frequency = np.logspace(1, 9, 81)
    loop = three_pole(frequency)
    np.testing.assert_allclose(closed_loop_formula(np.ones_like(loop), loop / (1 + loop)), loop, rtol=1e-9)


# MARGINS

def known_margins(gain, first, second):
    """Exact figures of gain / ((1 + jf/first)(1 + jf/second)^2).

    The phase reaches -180 deg where atan(f/first) + 2 atan(f/second) = 180 deg. The tangent of
    both sides gives f = second sqrt(1 + 2 first/second). The crossover solves
    (1 + x/first^2)(1 + x/second^2)^2 = gain^2 for x = f^2."""
    inversion = second * math.sqrt(1 + 2 * first / second)
    at_inversion = gain / (math.hypot(1, inversion / first) * (1 + (inversion / second) ** 2))
    cubic = np.polynomial.Polynomial([1 - gain ** 2, 1 / first ** 2 + 2 / second ** 2,
                                      2 / (first * second) ** 2 + 1 / second ** 4,
                                      1 / (first ** 2 * second ** 4)])
    roots = [root.real for root in cubic.roots() if abs(root.imag) < 1e-6 * abs(root) and root.real > 0]
    assert len(roots) == 1
    crossover = math.sqrt(roots[0])
    phase = -math.degrees(math.atan(crossover / first) + 2 * math.atan(crossover / second))
    return {"crossover": crossover, "phase_margin": 180 + phase, "gain_margin": -20 * math.log10(at_inversion),
            "inversion": inversion,
            "dc_gain_db": 20 * math.log10(abs(three_pole(np.array(DC_FREQUENCY), gain, first, second)))}


@pytest.mark.parametrize("gain, first, second", [(1000, 1e3, 2e6), (3000, 300, 3e6), (200, 2e3, 1e6)])
def test_margins_of_a_three_pole_loop(gain, first, second):
    frequency = np.logspace(1, 9, 1601)
    found = margins(frequency, three_pole(frequency, gain, first, second))
    known = known_margins(gain, first, second)
    assert found["crossover"] == pytest.approx(known["crossover"], rel=1e-3)
    assert found["inversion"] == pytest.approx(known["inversion"], rel=1e-3)
    assert found["phase_margin"] == pytest.approx(known["phase_margin"], abs=0.02)
    assert found["gain_margin"] == pytest.approx(known["gain_margin"], abs=0.01)
    assert found["dc_gain_db"] == pytest.approx(known["dc_gain_db"], abs=0.01)


def test_margins_by_hand():
    # 1000 / ((1 + jf/1 kHz)(1 + jf/2 MHz)^2): the phase reaches -180 deg at 2 MHz sqrt(1.001), 2.001 MHz,
    # where the gain is 1000 / (2001 x 2.001), -12.050 dB
    known = known_margins(1000, 1e3, 2e6)
    assert known["inversion"] == pytest.approx(2.000999e6, rel=1e-6)
    assert known["gain_margin"] == pytest.approx(12.050, abs=1e-3)
    # At 0.8477 MHz the gain is 1000 / (847.7 x 1.1797) = 1, and the phase -89.93 - 2 x 22.97 deg
    assert known["crossover"] == pytest.approx(0.8477e6, rel=1e-4)
    assert known["phase_margin"] == pytest.approx(44.13, abs=0.01)


@pytest.mark.parametrize("scale", [2, 0.5])
def test_margins_follow_the_gain(scale):
    frequency = np.logspace(1, 9, 1601)
    known = known_margins(1000, 1e3, 2e6)
    found = margins(frequency, scale * three_pole(frequency))
    assert found["gain_margin"] == pytest.approx(known["gain_margin"] - 20 * math.log10(scale), abs=0.01)
    assert abs(found["phase_margin"] - known["phase_margin"]) > 5


@pytest.mark.parametrize("loop, message", [
    (lambda f: -three_pole(f), "not that of a negative-feedback loop"),
    (lambda f: 0.5 * three_pole(f, 1, 1e3, 2e6), "never falls through 0 dB"),
    (lambda f: 1000 / (1 + 1j * f / 1e3), "never falls through -180 deg"),
    (lambda f: np.where(f > 1e6, np.nan, three_pole(f)), "non-finite"),
])
def test_margins_that_cannot_be_read(loop, message):
    frequency = np.logspace(1, 9, 321)
    with pytest.raises(LoopError, match=message):
        margins(frequency, loop(frequency))


# RECORDS

def write_runs(folder):
    frequency = np.logspace(1, 9, 321)
    ends = np.logspace(1, 4, 31)
    for name, grid, gain in (("loop", frequency, 1000), ("low", ends, 2000), ("high", ends, 300)):
        voltage_return, voltage_forward, current_return = injection_runs(three_pole(grid, gain), grid)
        write_raw(folder / f"{name}_voltage.raw", [(AC, {"frequency": grid + 0j, f"v({SENSE})": voltage_return,
                                                         f"v({GATES})": voltage_forward})])
        write_raw(folder / f"{name}_current.raw", [(AC, {"frequency": grid + 0j, "i(vprobe)": current_return})])

        # an amplifier with some common-mode gain: the formula reads 1.5 times the loop gain
        closed = 1.5 * three_pole(grid, gain)
        write_raw(folder / f"{name}_closed.raw", [(AC, {"frequency": grid + 0j, "v(in)": np.ones_like(closed),
                                                        f"v({SENSE})": closed / (1 + closed)})])


def values(lines):
    found = {}
    for line in lines:
        if not line.startswith("#"):
            name, _, value = line.partition(" = ")
            found[name] = float(value)
    return found


def test_figures_of_the_runs(tmp_path):
    write_runs(tmp_path)
    found = values(figures(tmp_path, 0.17))
    known = known_margins(1000, 1e3, 2e6)
    assert found["phase_margin_deg"] == pytest.approx(known["phase_margin"], abs=0.05)
    assert found["gain_margin_db"] == pytest.approx(known["gain_margin"], abs=0.01)
    assert found["crossover_mhz"] == pytest.approx(known["crossover"] / 1e6, rel=2e-3)
    assert found["dc_loop_gain_db"] == pytest.approx(known["dc_gain_db"], abs=0.01)
    assert found["dc_loop_gain_low_db"] == pytest.approx(known_margins(2000, 1e3, 2e6)["dc_gain_db"], abs=0.01)
    assert found["dc_loop_gain_high_db"] == pytest.approx(known_margins(300, 1e3, 2e6)["dc_gain_db"], abs=0.01)
    assert found["formula_gain_margin_db"] == pytest.approx(known["gain_margin"] - 20 * math.log10(1.5), abs=0.01)
    assert found["formula_phase_margin_deg"] < found["phase_margin_deg"] - 3
    assert found["formula_dc_loop_gain_high_db"] == pytest.approx(
        found["dc_loop_gain_high_db"] + 20 * math.log10(1.5), abs=0.01)

    record = np.loadtxt(tmp_path / "loop.csv", delimiter=",", skiprows=1)
    assert (tmp_path / "loop.csv").read_text().startswith("frequency_hz,loop_real,loop_imag,level\n")
    np.testing.assert_allclose(record[:, 1] + 1j * record[:, 2], three_pole(record[:, 0]), rtol=1e-7)
    assert np.all(record[:, 3] == 0.17)


@pytest.mark.parametrize("name", ["loop_voltage.raw", "loop_current.raw", "high_current.raw", "loop_closed.raw",
                                  "low_closed.raw"])
def test_figures_with_a_raw_file_missing(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(RawError, match=f"{name}: raw file is missing"):
        figures(tmp_path, 0.5)
    assert not (tmp_path / "loop.csv").exists()


@pytest.mark.parametrize("name", ["loop_voltage.raw", "low_current.raw"])
def test_figures_with_a_truncated_raw_file(tmp_path, name):
    write_runs(tmp_path)
    path = tmp_path / name
    path.write_bytes(path.read_bytes()[:-200])
    with pytest.raises(RawError, match="truncated"):
        figures(tmp_path, 0.5)


def test_figures_with_a_garbled_raw_file(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "loop_current.raw"
    path.write_bytes(path.read_bytes().replace(b"i(vprobe)", b"i(vother)"))
    with pytest.raises(RawError, match="vector i\\(vprobe\\) not found"):
        figures(tmp_path, 0.5)


def test_figures_of_runs_on_different_frequencies(tmp_path):
    write_runs(tmp_path)
    grid = np.logspace(1, 9, 321) * 1.01
    write_raw(tmp_path / "loop_current.raw", [(AC, {"frequency": grid + 0j, "i(vprobe)": 0.5 + 0 * grid})])
    with pytest.raises(LoopError, match="different frequencies"):
        figures(tmp_path, 0.5)


# BENCH

# The toy follower's loop: 10 x 1 mS x 100 kOhm with its pole at 10 kHz, Rprot into the pad's
# 10 kOhm and 20 pF, and Rsense into the sense node's 50 fF and the 1 pF gate that it drives.
def toy_loop(frequency):
    s = 2j * math.pi * frequency
    amplifier = 10 * 1e-3 * 100e3 / (1 + s * 100e3 * 159.155e-12)
    sense = 1 / (s * (50e-15 + 1e-12))
    pad = (1 / 300) / (1 / 300 + 1 / 10e3 + s * 20e-12 + 1 / (2e3 + sense))
    return amplifier * pad * sense / (2e3 + sense)


def run_bench(folder, netlist="loop_toy.sp", header="loop_toy_header.sp", level=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(CASES / header),
                       SIGNOFF_NETLIST=str(CASES / netlist), SIGNOFF_VDD="1.8")
    environment.pop("SIGNOFF_LEVEL", None)
    if level is not None:
        environment["SIGNOFF_LEVEL"] = str(level)
    return subprocess.run([sys.executable, "-m", "lysbuf_meas.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_on_a_toy_follower(tmp_path):
    run = run_bench(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "# moved 1 gates from sns"
    found = values(lines)
    assert list(found)[:6] == ["phase_margin_deg", "gain_margin_db", "crossover_mhz", "dc_loop_gain_db",
                               "dc_loop_gain_low_db", "dc_loop_gain_high_db"]

    record = np.loadtxt(tmp_path / "loop.csv", delimiter=",", skiprows=1)
    frequency, loop = record[:, 0], record[:, 1] + 1j * record[:, 2]
    np.testing.assert_allclose(loop, toy_loop(frequency), rtol=1e-4)
    assert np.all(record[:, 3] == 0.5)

    known = margins(frequency, toy_loop(frequency))
    assert found["phase_margin_deg"] == pytest.approx(known["phase_margin"], abs=0.01)
    assert found["gain_margin_db"] == pytest.approx(known["gain_margin"], abs=0.01)
    assert found["crossover_mhz"] == pytest.approx(known["crossover"] / 1e6, rel=1e-4)
    for name in ("dc_loop_gain_db", "dc_loop_gain_low_db", "dc_loop_gain_high_db"):
        assert found[name] == pytest.approx(known["dc_gain_db"], abs=0.01)

    # r1 is 0.1% short of r2, so the formula reads the common-mode gain as well
    assert found["formula_dc_loop_gain_db"] < found["dc_loop_gain_db"] - 5


def test_bench_at_a_level(tmp_path):
    run = run_bench(tmp_path, level=0.83)
    assert run.returncode == 0, run.stderr
    assert "dc 1.494 ac 0" in (tmp_path / "loop.sp").read_text()
    assert (tmp_path / "loop.csv").read_text().splitlines()[1].endswith(",0.83")


def failure(run, message):
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


def test_bench_with_nothing_on_sense(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "loop_toy.sp").read_text().replace("xp2 d2 sns", "xp2 d2 pad"))
    failure(run_bench(tmp_path, netlist=netlist), "no gate moved: no MOS gate in lysbuf is on sns")


def test_bench_when_ngspice_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    failure(run_bench(tmp_path, header=header), "ngspice failed")
