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
                               slew_rate, spline_at, spline_basis, spline_profile)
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


# SPLINE PROFILES

LOW, HIGH = 0.27, 1.53                      # V, 0.15 and 0.85 of VDD
LEVELS = np.linspace(LOW, HIGH, 49)
POWERS = [1.0, -0.3, 0.8, -0.5]
STEPS = [0.2, -1.1, 3.0, -2.0, 0.5, 0.0, 1.5, -0.7, 0.4]


def known_spline(level):
    u = (np.asarray(level, dtype=float) - LOW) / (HIGH - LOW)
    value = sum(power * u ** order for order, power in enumerate(POWERS))
    for index, step in enumerate(STEPS, start=1):
        value = value + step * np.where(u > index / 10, u - index / 10, 0.0) ** 3
    return value


def known_model(prefix):
    model = {"v_lo": LOW, "v_hi": HIGH}
    model.update({f"{prefix}_p{order}": power for order, power in enumerate(POWERS)})
    model.update({f"{prefix}_d{index}": step for index, step in enumerate(STEPS, start=1)})
    return model


def test_spline_basis_at_a_point():
    row = spline_basis([0.35])[0]
    assert row == pytest.approx([1, 0.35, 0.35 ** 2, 0.35 ** 3, 0.25 ** 3, 0.15 ** 3, 0.05 ** 3, 0, 0, 0, 0, 0, 0])
    assert spline_basis(np.linspace(0, 1, 7)).shape == (7, 13)


def test_spline_profile_recovers_a_known_spline():
    found, residual = spline_profile(LEVELS, known_spline(LEVELS), "g")
    expected = known_model("g")
    del expected["v_lo"], expected["v_hi"]
    assert list(found) == list(expected)
    assert found == pytest.approx(expected, abs=1e-6)
    assert residual < 1e-9


def test_spline_profile_reports_its_worst_residual():
    # a 10 mV zigzag from level to level, which a spline with knots about five levels apart cannot follow
    values = known_spline(LEVELS) + 0.01 * (-1) ** np.arange(49)
    found, residual = spline_profile(LEVELS, values, "g")
    fitted = [spline_at(level, {"v_lo": LOW, "v_hi": HIGH, **found}, "g") for level in LEVELS]
    assert residual == pytest.approx(np.max(np.abs(np.array(fitted) - values)), rel=1e-6)
    assert residual > 0.005


def test_spline_profile_of_the_fewest_levels():
    levels = np.linspace(LOW, HIGH, 26)
    found, residual = spline_profile(levels, known_spline(levels), "c")
    assert found["c_d5"] == pytest.approx(0.5, abs=1e-6) and residual < 1e-9
    with pytest.raises(MeasureError, match="25 levels are too few for a spline of 13 coefficients"):
        spline_profile(levels[:25], known_spline(levels[:25]), "c")


@pytest.mark.parametrize("swap", [(3, 4), (47, 48)])
def test_spline_profile_of_levels_that_do_not_rise(swap):
    levels = LEVELS.copy()
    levels[list(swap)] = levels[list(reversed(swap))]
    with pytest.raises(MeasureError, match="levels do not rise"):
        spline_profile(levels, known_spline(LEVELS), "g")
    with pytest.raises(MeasureError, match="levels do not rise"):
        spline_profile(np.repeat(LEVELS[:25], 2), np.ones(50), "g")


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_spline_profile_of_non_finite_values(bad):
    values = known_spline(LEVELS)
    values[20] = bad
    with pytest.raises(MeasureError, match="non-finite"):
        spline_profile(LEVELS, values, "g")


def test_spline_at_inside_the_profile():
    model = known_model("c")
    for level in (LOW, 0.5, 0.9, 1.2, HIGH):
        assert spline_at(level, model, "c") == pytest.approx(float(known_spline(level)), abs=1e-12)


def test_spline_at_holds_the_end_values_outside_the_profile():
    model = known_model("g")
    assert spline_at(LOW, model, "g") == pytest.approx(1.0)
    for level in (0.0, 0.1, LOW - 1e-3):
        assert spline_at(level, model, "g") == pytest.approx(1.0, abs=1e-12)

    # u = 1: the powers sum to 1.0, the steps add sum d_k (1 - k/10)^3
    end = 1.0 + sum(step * (1 - index / 10) ** 3 for index, step in enumerate(STEPS, start=1))
    for level in (HIGH, HIGH + 1e-3, 1.8):
        assert spline_at(level, model, "g") == pytest.approx(end, abs=1e-12)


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
