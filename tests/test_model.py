import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lysbuf_meas.measure import MeasureError
from lysbuf_meas.model import (handover_profile, loop_figures, ready_delay, series_resistance,
                               slew_rate)
from test_benches import ROOT


# BIAS

def test_ready_delay():
    time = np.linspace(0, 10e-6, 10001)
    enable = np.clip((time - 1e-6) / 10e-9, 0, 1) * 1.8
    release = np.where(time < 2.5e-6, 1.8, 0.0)
    assert ready_delay(time, enable, release) == pytest.approx(1.495e-6, abs=2e-9)


def test_ready_delay_never_released():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        ready_delay(time, np.where(time > 1e-6, 1.8, 0.0), np.full_like(time, 1.8))


# LOOP

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_loop_figures_of_two_poles():
    frequency = np.logspace(1, 9, 3201)
    figures = loop_figures(frequency, two_pole(frequency, 2000, 1.5e3, 12e6))
    # a dominant pole at 1.5 kHz puts the unity gain near 3 MHz, less the second pole's loss
    expected = 2000 * 1.5e3 / math.sqrt(1 + (figures["crossover"] / 12e6) ** 2)
    assert figures["crossover"] == pytest.approx(expected, rel=1e-3)
    assert figures["dc_gain"] == pytest.approx(2000, rel=1e-3)
    assert figures["margin"] == pytest.approx(90 - math.degrees(math.atan(figures["crossover"] / 12e6)), abs=0.2)


def test_loop_figures_with_a_zero_above_90_degrees():
    frequency = np.logspace(1, 9, 3201)
    loop = two_pole(frequency, 2000, 1.5e3, 12e6) * (1 + 1j * frequency / 1e6)
    assert loop_figures(frequency, loop)["margin"] > 90


def test_loop_figures_without_a_crossover():
    frequency = np.logspace(1, 9, 101)
    with pytest.raises(MeasureError, match="never crosses"):
        loop_figures(frequency, np.full(101, 0.5 + 0j))


# SLEW

@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_of_a_ramp(sign):
    time = np.linspace(0, 4e-6, 4001)
    pad = 0.9 + sign * np.clip((time - 1e-6) * 2e6, 0, 1) * 0.5
    # 0.5 V in 0.5 us
    assert slew_rate(time, pad, 0.5e-6, 3.5e-6) == pytest.approx(1e6, rel=1e-3)


def test_slew_rate_of_a_still_pad():
    time = np.linspace(0, 4e-6, 101)
    with pytest.raises(MeasureError, match="does not move"):
        slew_rate(time, np.full_like(time, 0.9), 0, 4e-6)


# HANDOVER

@pytest.mark.parametrize("bump", [0.12, -0.08])
def test_handover_profile_recovers_the_shape(bump):
    levels = np.linspace(0.27, 1.53, 17)
    x = (levels - 0.74) / 0.1
    share = 0.5 * (1 + np.tanh(x))
    crossovers = 2.8e6 * (0.92 * (1 - share) + 0.99 * share + bump / np.cosh(x) ** 2)
    found = handover_profile(levels, crossovers, 2.8e6)
    assert found["g_lo"] == pytest.approx(0.92, abs=0.01)
    assert found["g_hi"] == pytest.approx(0.99, abs=0.01)
    assert found["g_bump"] == pytest.approx(bump, abs=0.02)
    assert found["v_sw"] == pytest.approx(0.74, abs=0.03)
    assert found["w_sw"] == pytest.approx(0.1, rel=0.25)


def test_handover_profile_needs_levels():
    with pytest.raises(MeasureError, match="too few"):
        handover_profile([0.5, 0.9, 1.3], [1.0, 1.1, 1.0], 1.0)


# SERIES RESISTOR

def test_series_resistance():
    pad = np.linspace(0.05, 1.75, 50)
    current = (pad - 0.9) / 10e3
    assert series_resistance(pad + 300 * current, pad, 0.9, 10e3) == pytest.approx(300)


# COMMAND

def bench_command(arguments, environment):
    return subprocess.run([sys.executable, "-m", "lysbuf_meas.model_bench", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_model_bench_without_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = bench_command(["wake"], environment)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr


def test_model_bench_unknown_mode():
    run = bench_command(["ac"], dict(os.environ))
    assert run.returncode == 2
    assert "usage" in run.stderr


@pytest.fixture
def compiled_model():
    # The bench stops on a missing lysbuf.osdi before ngspice runs, so the model must be built first.
    build = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        tool = "" if shutil.which("openvaf") else "openvaf is not on PATH, "
        pytest.fail(f"make model failed, {tool}so the model bench cannot run:\n{build.stdout}{build.stderr}")
    assert (ROOT / "build" / "model" / "lysbuf.osdi").exists(), "make model left no build/model/lysbuf.osdi"


def test_model_bench_fails_on_a_broken_netlist(tmp_path, compiled_model):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt lysbuf in en pad vdd vss\nr1 in vss\n.ends\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.8")
    run = bench_command(["thd"], environment)
    assert run.returncode == 1
    assert run.stdout == ""

    # ngspice drops the resistor without a value, so the first deck has no drv to write
    sweep = tmp_path / "blocks" / "sweep"
    assert (f"lysbuf_meas.model_bench: FAIL: {sweep}.sp: ngspice failed "
            "(Error during 'write': no writable vector found.), see sweep.log") in run.stderr
    assert "'r.xdut.r1 in 0 ' is not a valid resistor instance line" in Path(f"{sweep}.log").read_text()
