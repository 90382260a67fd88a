import math
import re
import shutil

import numpy as np
import pytest

from lysbuf_meas import loop as injection
from lysbuf_meas import model_bench
from lysbuf_meas.measure import worst_max
from lysbuf_meas.model import loop_figures, spline_names
from lysbuf_meas.model_bench import (FIT_ROUNDS, FIT_TOLERANCE, PERIODS, SETTLE, BenchError, fit, loop_of,
                                     thd_of, wake_errors, wake_times)
from lysbuf_meas.raw import RawError
from test_benches import TRAN, VDD, step_record
from test_model import compiled_model  # noqa: F401, a fixture
from test_raw import write_raw

AC = "AC Analysis"


# WAKE RECORDS

STEP = 5e-9             # s, tran step of the wake deck
EDGE = 10e-9            # s, en edges
DELAY = 0.5e-6          # s, from the en edge until the pad moves
LOAD_TAU = 200e-9       # s, 10k and 20p pull the sleeping pad to VDD/2
BAND = 1e-3             # of the final pad voltage

# Linear interpolation between 5 ns samples puts the last exit of an exponential late by at most
# STEP**2 / (8 tau), 21 ps for the fastest case here. The pad ends within 1e-12 V of v(in).
TOLERANCE = 50e-12      # s

# level, pad share before the wake, sleep time (None for the first wake), time constant
WAKE = {"wake_l0.25_p0": (0.25, 0.0, None, 150e-9),
        "wake_l0.25_p0.5": (0.25, 0.5, None, 180e-9),
        "wake_l0.25_p1": (0.25, 1.0, None, 210e-9),
        "wake_l0.75_p0": (0.75, 0.0, None, 240e-9),
        "wake_l0.75_p0.5": (0.75, 0.5, None, 270e-9),
        "wake_l0.75_p1": (0.75, 1.0, None, 300e-9),
        "wake_l0.25_s1u": (0.25, 0.5, 1e-6, 330e-9),
        "wake_l0.25_s20u": (0.25, 0.5, 20e-6, 360e-9),
        "wake_l0.75_s1u": (0.75, 0.5, 1e-6, 390e-9),
        "wake_l0.75_s20u": (0.75, 0.5, 20e-6, 420e-9)}


def settling(time, start, begin, final, tau):
    later = np.clip(time - start, 0, None)
    return np.where(time < start, begin, final + (begin - final) * np.exp(-later / tau))


def wake_record(level, share, pause, tau, miss=0.0, enable=True):
    """The deck's wake case with an exponential pad, and its known wake-up time and excursion."""
    source = level * VDD
    target = source + miss
    if pause is None:
        stop = 22e-6
        corners = [(0, 0), (2e-6, 0), (2e-6 + EDGE, VDD)]
    else:
        fall = 22e-6
        stop = fall + pause + 20e-6
        corners = [(0, 0), (2e-6, 0), (2e-6 + EDGE, VDD), (fall, VDD), (fall + EDGE, 0),
                   (fall + pause, 0), (fall + pause + EDGE, VDD)]
    time = np.arange(round(stop / STEP) + 1) * STEP
    times, levels = zip(*corners)
    en = np.interp(time, times, levels) if enable else np.zeros_like(time)

    # first wake from the tester's level
    start = corners[-1][0] - EDGE / 2
    first = settling(time, 2e-6 + EDGE / 2 + DELAY, share * VDD, target, tau)
    pad, begin, excursion = first, share * VDD, 0.0

    # sleep under the load, then the second wake
    if pause is not None:
        sleep = fall + EDGE / 2
        asleep = settling(time, sleep, float(np.interp(sleep, time, first)), VDD / 2, LOAD_TAU)
        begin = float(np.interp(start + DELAY, time, asleep))
        excursion = abs(begin - float(np.interp(start, time, asleep)))
        awake = settling(time, start + DELAY, begin, target, tau)
        pad = np.where(time < sleep, first, np.where(time < start + DELAY, asleep, awake))

    vectors = {"time": time, "v(en)": en, "v(in)": np.full_like(time, source), "v(pad)": pad}
    known = DELAY + tau * math.log(abs(begin - target) / (BAND * abs(target)))
    return vectors, known, excursion


def write_wake(folder, cases=WAKE, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    known, excursions = {}, {}
    for name, case in cases.items():
        vectors, known[name], excursions[name] = wake_record(*case, **changes.get(name, {}))
        write_raw(folder / f"{name}.raw", [(TRAN, vectors)])
    return known, excursions


# WAKE TIMES

def test_wake_times_of_ten_cases(tmp_path):
    known, excursions = write_wake(tmp_path)
    times, jumps = wake_times(tmp_path, count=10)
    assert times.keys() == known.keys()
    for name in known:
        assert times[name] == pytest.approx(known[name], abs=TOLERANCE), name
        assert jumps[name] == pytest.approx(excursions[name], abs=1e-6), name

    # the pad keeps moving towards VDD/2 for DELAY after a 1 us sleep
    assert jumps["wake_l0.25_s1u"] > 2e-3
    assert wake_times(tmp_path)[0] == times


def test_wake_time_follows_the_time_constant(tmp_path):
    write_wake(tmp_path)
    before, _ = wake_times(tmp_path)
    level, share, pause, tau = WAKE["wake_l0.75_p0"]
    write_wake(tmp_path, {"wake_l0.75_p0": (level, share, pause, 2 * tau)})
    after, _ = wake_times(tmp_path)

    # t = DELAY + tau ln(step / band), so doubling tau adds the same tau ln(step / band) again
    assert after["wake_l0.75_p0"] - before["wake_l0.75_p0"] == pytest.approx(
        before["wake_l0.75_p0"] - DELAY, abs=2 * TOLERANCE)
    assert {name: value for name, value in after.items() if name != "wake_l0.75_p0"} == \
        {name: value for name, value in before.items() if name != "wake_l0.75_p0"}


@pytest.mark.parametrize("name", ["wake_l0.25_p0", "wake_l0.75_p1"])
def test_wake_time_from_the_other_side(tmp_path, name):
    known, _ = write_wake(tmp_path)
    level, share, pause, tau = WAKE[name]
    write_wake(tmp_path, {name: (level, 2 * level - share, pause, tau)})
    times, _ = wake_times(tmp_path)
    assert times[name] == pytest.approx(known[name], abs=TOLERANCE)


# CASES THAT FAIL

@pytest.mark.parametrize("name, change, message", [
    ("wake_l0.75_p1", {"miss": 50e-3}, "did not wake (pad ends +50 mV from the input)"),
    ("wake_l0.25_s20u", {"miss": -30e-3}, "did not wake (pad ends -30 mV from the input)"),
    # 4 us leaves the pad 3.4 mV short of v(in), inside the 10 mV match but still moving
    ("wake_l0.25_p0", {"tau": 4e-6}, "did not wake (pad still moving at the end of the record)"),
    ("wake_l0.25_p1", {"enable": False}, "signal never crosses"),
])
def test_wake_times_of_a_case_that_does_not_wake(tmp_path, name, change, message):
    level, share, pause, tau = WAKE[name]
    write_wake(tmp_path)
    case = {"level": level, "share": share, "pause": pause, "tau": tau, **change}
    vectors, _, _ = wake_record(**case)
    write_raw(tmp_path / f"{name}.raw", [(TRAN, vectors)])
    with pytest.raises(BenchError, match=re.escape(f"{tmp_path / name}.raw: ")) as error:
        wake_times(tmp_path)
    assert message in str(error.value)


@pytest.mark.parametrize("remove, count", [(["wake_l0.75_s20u"], 9), (list(WAKE), 0)])
def test_wake_times_with_cases_missing(tmp_path, remove, count):
    write_wake(tmp_path)
    for name in remove:
        (tmp_path / f"{name}.raw").unlink()
    with pytest.raises(BenchError, match=f"{count} wake cases instead of 10"):
        wake_times(tmp_path)


def test_wake_times_with_a_case_too_many(tmp_path):
    write_wake(tmp_path)
    write_wake(tmp_path, {"wake_l0.5_p0": (0.5, 0.0, None, 200e-9)})
    with pytest.raises(BenchError, match="11 wake cases instead of 10"):
        wake_times(tmp_path)


def test_wake_times_of_nine_cases_when_nine_are_asked_for(tmp_path):
    cases = {name: case for name, case in WAKE.items() if name != "wake_l0.75_s20u"}
    known, _ = write_wake(tmp_path, cases)
    times, _ = wake_times(tmp_path, count=9)
    assert times == pytest.approx(known, abs=TOLERANCE)
    with pytest.raises(BenchError, match="9 wake cases instead of 10"):
        wake_times(tmp_path, count=10)


# WAKE DECKS

def test_wake_deck_of_the_macro_writes_enb_but_no_inner_net():
    # the extracted netlist names the tail xin_tailn, so the copy must not probe xin.tailn
    assert "v(xdut.xin.tailn)" in model_bench.WAKE.read_text()
    text = model_bench.wake_deck("header.spice", "cells.spice")
    writes = [line.strip() for line in text.splitlines() if line.strip().startswith(("write ", ".save "))]
    assert len(writes) == 3
    assert all(line.endswith(" v(en) v(vins) v(in) v(pad) v(xdut.enb)") for line in writes)


def test_wake_deck_of_the_model_drops_the_macro_probes():
    text = model_bench.wake_deck("header.spice", "cells.spice", {"t_ready": 1e-6})
    writes = [line.strip() for line in text.splitlines() if line.strip().startswith(("write ", ".save "))]
    assert len(writes) == 3
    assert all(line.endswith(" v(en) v(vins) v(in) v(pad)") for line in writes)


def test_wake_deck_of_the_model_runs_without_enb(tmp_path, compiled_model):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    text = model_bench.wake_deck(str(tmp_path / "header.spice"), "cells.spice", {"t_ready": 1e-6})
    assert "enb" not in text and "xdut" not in text
    model_bench.run(tmp_path, "wake", text)

    # the model's own wake-up: t_ready, then its loop
    times, _ = wake_times(tmp_path)
    assert all(1e-6 < time < 3e-6 for time in times.values()), times


def test_wake_deck_of_the_model_with_another_probe(tmp_path, monkeypatch):
    deck = tmp_path / "wake.sp"
    deck.write_text(model_bench.WAKE.read_text().replace(".save v(en)", ".save v(xdut.drv) v(en)"))
    monkeypatch.setattr(model_bench, "WAKE", deck)
    with pytest.raises(BenchError, match="the model's deck still probes a net of the macro"):
        model_bench.wake_deck("header.spice", "cells.spice", {"t_ready": 1e-6})


# WAKE ERRORS

def test_wake_errors_on_known_numbers():
    macro = {"early": 1.5e-6, "late": 4.0e-6}
    model = {"early": 1.6e-6, "late": 4.3e-6}
    whole = wake_errors(macro, model)
    assert whole == pytest.approx({"early": 0.1 / 1.5 * 100, "late": 0.3 / 4.0 * 100})
    assert worst_max(whole) == (pytest.approx(7.5), "late")

    # after a 1 us bias start-up the early case has the larger share left
    after = wake_errors(macro, model, 1e-6)
    assert after == pytest.approx({"early": 20.0, "late": 10.0})
    assert worst_max(after) == (pytest.approx(20.0), "early")


@pytest.mark.parametrize("model, worst, case", [
    ({"fast": 1.7e-6, "slow": 2.2e-6}, 15.0, "fast"),
    ({"fast": 1.9e-6, "slow": 2.4e-6}, 20.0, "slow"),
])
def test_wake_errors_in_both_directions(model, worst, case):
    errors = wake_errors({"fast": 2e-6, "slow": 2e-6}, model)
    assert all(value > 0 for value in errors.values())
    assert worst_max(errors) == (pytest.approx(worst), case)


@pytest.mark.parametrize("model, names", [
    ({"wake_l0.25_p0": 2e-6}, "['wake_l0.25_s1u']"),
    ({"wake_l0.25_p0": 2e-6, "wake_l0.25_s1u": 3e-6, "wake_l0.75_p0": 3e-6}, "['wake_l0.75_p0']"),
    ({"wake_l0.25_p0": 2e-6, "wake_l0.75_p0": 3e-6}, "['wake_l0.25_s1u', 'wake_l0.75_p0']"),
])
def test_wake_errors_of_different_cases(model, names):
    with pytest.raises(BenchError, match=re.escape(f"wake cases differ: {names}")):
        wake_errors({"wake_l0.25_p0": 2e-6, "wake_l0.25_s1u": 3e-6}, model)


@pytest.mark.parametrize("macro", [1.2e-6, 1.0e-6])
def test_wake_errors_with_the_macro_awake_before_t_ready(macro):
    with pytest.raises(BenchError, match=r"wake_l0.75_s1u: the macro wakes .* before t_ready"):
        wake_errors({"wake_l0.25_p0": 2e-6, "wake_l0.75_s1u": macro},
                    {"wake_l0.25_p0": 2e-6, "wake_l0.75_s1u": 1.5e-6}, 1.2e-6)


# LOOP

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("sense", ["v(xdut.sns)", "v(pad)"])
def test_loop_of_a_known_loop(tmp_path, sense, binary):
    gain, first, second = 2000, 1.5e3, 12e6
    frequency = np.logspace(1, 9, 321)          # ac dec 40 10 1g
    loop = two_pole(frequency, gain, first, second)
    source = 1 / (1 + 1j * frequency / 80e6)    # v(in) behind the 10k of the source
    write_raw(tmp_path / "loop.raw", [(AC, {"frequency": frequency + 0j, "v(in)": source,
                                            sense: source * loop / (1 + loop)})], binary)

    found_frequency, found = loop_of(tmp_path / "loop.raw", sense)
    assert not np.iscomplexobj(found_frequency)
    np.testing.assert_allclose(found_frequency, frequency, rtol=1e-14)
    np.testing.assert_allclose(found, loop, rtol=1e-9)

    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))

    # At 40 points a decade, interpolating the dB magnitude and the phase over log f errs by
    # h^2/8 times their curvature, 2e-4 of the crossover and 0.02 deg of the margin at most.
    figures = loop_figures(found_frequency, found)
    assert figures["crossover"] == pytest.approx(crossover, rel=1e-3)
    assert figures["margin"] == pytest.approx(margin, abs=0.05)
    assert figures["dc_gain"] == pytest.approx(abs(loop[0]), rel=1e-9)


# DISTORTION

def sine_record(frequency, amplitudes, phases=(0.0, 0.3, -1.1)):
    """The pad of the sine deck: a 0.5 us wake to VDD/2, then the sine from SETTLE."""
    step = 1 / (400 * frequency)
    stop = SETTLE + 2 * PERIODS / frequency
    time = np.arange(round(stop / step) + 1) * step
    angle = 2 * math.pi * frequency * (time - SETTLE)
    sine = sum(amplitude * np.sin(order * angle + phase)
               for order, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1))

    # A 50 mV start transient with a quarter-period time constant is gone (1e-7 of it) by the
    # periods that count, but spoils the harmonics of the first four.
    start = 0.05 * np.exp(-np.clip(time - SETTLE, 0, None) * 4 * frequency)
    pad = VDD / 2 * (1 - np.exp(-time / 0.5e-6)) + np.where(time >= SETTLE, sine + start, 0.0)
    return {"time": time, "v(pad)": pad}


@pytest.mark.parametrize("frequency", [100e3, 30e3])
@pytest.mark.parametrize("amplitudes", [(0.5, 2e-3, 1e-3), (0.2, 1e-5, 4e-4)])
def test_thd_of_a_known_two_tone(tmp_path, frequency, amplitudes):
    write_raw(tmp_path / "thd.raw", [(TRAN, sine_record(frequency, amplitudes))])
    first, second, third = amplitudes
    known = 20 * math.log10(math.hypot(second, third) / first)
    assert thd_of(tmp_path, frequency) == pytest.approx(known, abs=0.1)


# FIT

def measured_loop(fc):
    return 0.9 * fc


def compressed_loop(fc):
    # the pad pole and Rprot hold the crossover back more as fc rises
    return 0.9 * fc * (fc / 3e6) ** -0.3


def model_values(text):
    line = next(line for line in text.splitlines() if line.startswith(".model lysbuf_model lysbuf "))
    return {name: float(value) for name, value in (pair.split("=") for pair in line.split()[3:])}


def fake_ngspice(loop_response, runs):
    """A run() that writes the model's loop and step as raw files, with known crossover and slews."""
    def run(folder, name, text):
        folder.mkdir(parents=True, exist_ok=True)
        values = model_values(text)
        runs.append((name, text))
        if name == "loop_0.5":
            # one pole from a gain of 1e4 crosses 0 dB within 5e-9 of the unity-gain frequency
            frequency = np.logspace(1, 9, 321)
            loop = 1e4 / (1 + 1j * frequency * 1e4 / loop_response(values["fc"]))
            write_raw(folder / f"{name}.raw", [(AC, {"frequency": frequency + 0j, "v(in)": np.ones(321) + 0j,
                                                  "v(pad)": loop / (1 + loop)})])
        elif name == "slew":
            low, high = VDD / 4, 3 * VDD / 4
            rise, fall = 0.95 * values["sr_rise"], 0.97 * values["sr_fall"]
            time = np.arange(1201) * 10e-9
            corners = [(0, low), (4.05e-6, low), (4.05e-6 + (high - low) / rise, high), (8.05e-6, high),
                       (8.05e-6 + (high - low) / fall, low), (12e-6, low)]
            times, levels = zip(*corners)
            write_raw(folder / "slew.raw", [(TRAN, {"time": time, "v(in)": np.full(1201, low),
                                                    "v(pad)": np.interp(time, times, levels)})])
        else:
            raise AssertionError(f"fit ran the {name} deck")
    return run


MODEL = {"a0": 2500.0, "fc": 3e6, "f2": 12e6, "rprot": 300.0, "sr_rise": 4e6, "sr_fall": 3.5e6}
TARGET = {"crossover": 3.1e6, "sr_rise": 4.4e6, "sr_fall": 3.2e6}


@pytest.mark.parametrize("loop_response", [measured_loop, compressed_loop])
def test_fit_trims_to_the_macro(tmp_path, monkeypatch, loop_response):
    runs = []
    monkeypatch.setattr(model_bench, "run", fake_ngspice(loop_response, runs))
    model, residual = fit(tmp_path / "fit", "header.spice", "cells.spice", VDD, dict(MODEL), TARGET)

    measured = {"crossover": loop_response(model["fc"]),
                "sr_rise": 0.95 * model["sr_rise"], "sr_fall": 0.97 * model["sr_fall"]}
    for name in TARGET:
        assert abs(measured[name] / TARGET[name] - 1) * 100 <= FIT_TOLERANCE, name
    assert residual <= FIT_TOLERANCE
    assert model["sr_rise"] == pytest.approx(TARGET["sr_rise"] / 0.95, rel=1e-5)
    assert model["sr_fall"] == pytest.approx(TARGET["sr_fall"] / 0.97, rel=1e-5)
    if loop_response is measured_loop:
        assert model["fc"] == pytest.approx(TARGET["crossover"] / 0.9, rel=1e-5)
    assert {name: model[name] for name in ("a0", "f2", "rprot")} == {"a0": 2500.0, "f2": 12e6, "rprot": 300.0}

    assert [name for name, _ in runs] == ["loop_0.5", "slew"] * (FIT_ROUNDS + 1)
    assert all("pre_osdi" in text and "ndut in en pad vdd 0 lysbuf_model" in text for _, text in runs)


def test_fit_of_the_crossover_alone(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(model_bench, "run", fake_ngspice(measured_loop, runs))
    model, residual = fit(tmp_path, "header.spice", "cells.spice", VDD, dict(MODEL), {"crossover": 2.8e6})
    assert model["fc"] == pytest.approx(2.8e6 / 0.9, rel=1e-5)
    assert residual <= FIT_TOLERANCE
    assert (model["sr_rise"], model["sr_fall"]) == (MODEL["sr_rise"], MODEL["sr_fall"])
    assert [name for name, _ in runs] == ["loop_0.5"] * (FIT_ROUNDS + 1)


def stuck_crossover(model):
    return {"crossover": 0.9 * TARGET["crossover"], "sr_rise": 0.95 * model["sr_rise"],
            "sr_fall": 0.97 * model["sr_fall"]}


def saturated_rise(model):
    return {"crossover": 0.9 * model["fc"], "sr_rise": min(0.95 * model["sr_rise"], 0.8 * TARGET["sr_rise"]),
            "sr_fall": 0.97 * model["sr_fall"]}


@pytest.mark.parametrize("response, message", [
    (stuck_crossover, f"the fit leaves 10% between model and macro in crossover after {FIT_ROUNDS} rounds"),
    (saturated_rise, f"the fit leaves 20% between model and macro in sr_rise after {FIT_ROUNDS} rounds"),
])
def test_fit_that_cannot_trim(tmp_path, monkeypatch, response, message):
    def model_response(folder, header, netlist, vdd, model, slew=True):
        return response(model)

    monkeypatch.setattr(model_bench, "model_response", model_response)
    with pytest.raises(BenchError, match=re.escape(message)):
        fit(tmp_path, "header.spice", "cells.spice", VDD, dict(MODEL), TARGET)


# DC SWEEP AND OFFSETS

def test_sweep_of_a_known_transfer(tmp_path):
    source = np.arange(0, VDD + 1e-9, 0.05)
    pad = np.clip(source + 0.4e-3 - 1e-3 * (source > 0.9), 0.027, VDD - 0.041)
    write_raw(tmp_path / "sweep.raw", [("DC transfer characteristic", {"v(in)": source, "v(pad)": pad})])
    found = model_bench.sweep_of(tmp_path, VDD)
    assert found["swing_low"] == pytest.approx(0.027)
    assert found["swing_high"] == pytest.approx(0.041)
    assert found["offset_low"] == pytest.approx(0.4e-3, abs=1e-9)
    assert found["offset_high"] == pytest.approx(-0.6e-3, abs=1e-9)
    assert found["pad_high"] == pytest.approx(0.83 * VDD - 0.6e-3, abs=1e-9)


def test_input_offsets_leave_the_finite_gain_error_to_a0():
    # gm rises from 0.9 to 1.1 of its middle value across the profile run
    model = {"a0": 2000.0, "rprot": 300.0, "v_lo": 0.27, "v_hi": 1.53, "v_sw": 0.8, "w_sw": 0.05,
             **{name: 0.0 for name in spline_names("g")}, "g_p0": 0.9, "g_p1": 0.2}
    sweep = {"offset_low": 0.4e-3, "offset_high": -0.6e-3, "pad_low": 0.306, "pad_high": 1.494}
    offsets = model_bench.input_offsets(model, sweep, VDD)

    # the model's steady state: pad = in + vos - (pad - VDD/2) / (loop gain at the level)
    loop_gain = 2000 * 10e3 / (10e3 + 300)
    for side, end, share in (("low", "vos_p", 0.17), ("high", "vos_n", 0.83)):
        gain = 0.9 + 0.2 * (share * VDD - 0.27) / 1.26
        pad = sweep[f"pad_{side}"]
        model_offset = offsets[end] - (pad - VDD / 2) / (loop_gain * gain)
        assert model_offset == pytest.approx(sweep[f"offset_{side}"], abs=1e-9)


# PROFILE OVER THE INPUT LEVEL

CROSSOVER = 1e6         # Hz, so the gm is read at 100 kHz, a point of the sweep


def profile_record(path, gain, capacitance, second=None, conductance=0.0, frequency=None):
    """A level of the profile run: an integrator loop crossing at gain * CROSSOVER behind a pin of C || G."""
    frequency = np.logspace(1, 7, 61) if frequency is None else frequency     # ac dec 10 10 10meg
    s = 1j * frequency
    loop = gain * CROSSOVER / s
    if second is not None:
        loop = loop / (1 + s / second)
    pin = 1 / (1 + model_bench.SOURCE * (conductance + 2j * math.pi * frequency * capacitance))
    write_raw(path, [(AC, {"frequency": frequency + 0j, "v(in)": pin, "v(xdut.sns)": pin * loop / (1 + loop)})])


def write_profile(folder, gains, capacitances, changes=None):
    for index, (gain, capacitance) in enumerate(zip(gains, capacitances)):
        profile_record(folder / f"level{index}.raw", gain, capacitance, **(changes or {}).get(index, {}))
    return list(np.linspace(0.27, 1.53, len(gains)))


def test_profile_levels_centre_on_half_vdd():
    levels = model_bench.PROFILE_LEVELS
    assert len(levels) == 49
    assert levels[len(levels) // 2] == pytest.approx(0.5)
    assert (levels[0], levels[-1]) == pytest.approx((0.15, 0.85))


def test_profile_of_a_gm_doubled_away_from_the_middle(tmp_path):
    levels = write_profile(tmp_path, [2, 2, 1, 2, 2], [1e-12] * 5)
    gains, _ = model_bench.profile_of(tmp_path, levels, CROSSOVER)
    np.testing.assert_allclose(gains, [2, 2, 1, 2, 2], rtol=1e-9)


def test_profile_of_reads_gm_a_decade_below_the_crossover(tmp_path):
    # A second pole at the probe frequency costs 3 dB there; at the crossover it would cost 20 dB.
    levels = write_profile(tmp_path, [1, 1, 1], [1e-12] * 3, {0: {"second": CROSSOVER / 10}})
    gains, _ = model_bench.profile_of(tmp_path, levels, CROSSOVER)
    np.testing.assert_allclose(gains, [1 / math.sqrt(2), 1, 1], rtol=1e-9)


def test_profile_of_a_known_pin_capacitance(tmp_path):
    # a 500 kOhm leak across the pin must not show in the capacitance
    capacitances = [0.8e-12, 1.1e-12, 1.5e-12, 1.2e-12, 0.9e-12]
    levels = write_profile(tmp_path, [1] * 5, capacitances,
                           {index: {"conductance": 2e-6} for index in range(5)})
    _, found = model_bench.profile_of(tmp_path, levels, CROSSOVER)
    np.testing.assert_allclose(found, capacitances, rtol=1e-3)


@pytest.mark.parametrize("frequency, message", [
    (np.logspace(1, 4.7, 38), "the record does not reach 100000 Hz"),
    (np.logspace(1.05, 7.05, 61), "no point at 100000 Hz"),
])
def test_profile_of_a_sweep_without_the_capacitance_point(tmp_path, frequency, message):
    levels = write_profile(tmp_path, [1] * 3, [1e-12] * 3, {1: {"frequency": frequency}})
    with pytest.raises(BenchError, match=re.escape(f"{tmp_path / 'level1.raw'}: {message}")):
        model_bench.profile_of(tmp_path, levels, CROSSOVER)


def test_profile_of_a_missing_level(tmp_path):
    levels = write_profile(tmp_path, [1] * 5, [1e-12] * 5)
    (tmp_path / "level3.raw").unlink()
    with pytest.raises(RawError, match=re.escape(f"{tmp_path / 'level3.raw'}: raw file is missing")):
        model_bench.profile_of(tmp_path, levels, CROSSOVER)


def test_profile_of_a_truncated_level(tmp_path):
    levels = write_profile(tmp_path, [1] * 5, [1e-12] * 5)
    path = tmp_path / "level1.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawError, match=re.escape(f"{path}: truncated")):
        model_bench.profile_of(tmp_path, levels, CROSSOVER)


# AGREEMENT: DC POINTS

POINTS = [0.15, 1.65, 0.54, 0.8, 1.26]      # span ends, 0.3 VDD, v_sw, 0.7 VDD
OFFSETS = {"0p3": 0.4e-3, "handover": -1.2e-3, "0p7": 0.7e-3}


def points_record(path, source, pad):
    write_raw(path, [("DC transfer characteristic", {"v(in)": np.asarray(source), "v(pad)": np.asarray(pad)})])


def test_static_points_of_a_model():
    assert model_bench.static_points(VDD, {"v_sw": 0.8}) == pytest.approx(POINTS)


def test_points_of_a_known_record(tmp_path):
    # the ends 1.5 V apart move the pad 1.5 mV less: a gain error of -0.1%
    pad = [0.15 + 0.2e-3, 1.65 - 1.3e-3, *(level + OFFSETS[name] for level, name in zip(POINTS[2:], OFFSETS))]
    points_record(tmp_path / "points.raw", POINTS, pad)
    found = model_bench.points_of(tmp_path / "points.raw", POINTS)
    assert found["gain_error"] == pytest.approx(-0.1, abs=1e-9)
    assert list(found["offsets"]) == ["0p3", "handover", "0p7"]
    assert found["offsets"] == pytest.approx(OFFSETS, abs=1e-12)


def test_points_of_a_record_in_another_order(tmp_path):
    swapped = [0.15, 1.65, 0.8, 0.54, 1.26]
    points_record(tmp_path / "points.raw", swapped, swapped)
    with pytest.raises(BenchError, match=re.escape(
            f"{tmp_path / 'points.raw'}: point 2 has the input at 0.8 V, not at 0.54 V")):
        model_bench.points_of(tmp_path / "points.raw", POINTS)


def test_points_of_a_record_short_of_a_point(tmp_path):
    points_record(tmp_path / "points.raw", POINTS[:4], POINTS[:4])
    with pytest.raises(BenchError, match=re.escape(f"{tmp_path / 'points.raw'}: 4 points instead of 5")):
        model_bench.points_of(tmp_path / "points.raw", POINTS)


def test_points_of_a_missing_or_garbled_record(tmp_path):
    path = tmp_path / "points.raw"
    with pytest.raises(RawError, match=re.escape(f"{path}: raw file is missing")):
        model_bench.points_of(path, POINTS)
    points_record(path, POINTS, POINTS)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 5", b"No. Points: five"))
    with pytest.raises(RawError, match=re.escape(f"{path}: garbled header")):
        model_bench.points_of(path, POINTS)


def test_static_agreement_on_known_numbers():
    macro = {"gain_error": -0.1, "offsets": OFFSETS}
    model = {"gain_error": -0.25, "offsets": {"0p3": 0.5e-3, "handover": -0.9e-3, "0p7": 0.7e-3}}
    offset, gain_error = model_bench.static_agreement(macro, model)
    assert offset == pytest.approx(0.3e-3)
    assert gain_error == pytest.approx(0.15)


def test_static_agreement_of_different_levels():
    model = {"gain_error": -0.1, "offsets": {"0p3": 0.4e-3, "0p7": 0.7e-3}}
    with pytest.raises(BenchError, match=re.escape("offset levels differ: ['handover']")):
        model_bench.static_agreement({"gain_error": -0.1, "offsets": OFFSETS}, model)


# AGREEMENT: LOOP

def macro_loop(crossover, margin):
    return {"crossover": crossover, "phase_margin": margin, "gain_margin": 12.0, "inversion": 4 * crossover,
            "dc_gain_db": 66.0}


def test_loop_agreement_on_known_numbers():
    macro = {0.17: macro_loop(2e6, 60.0), 0.83: macro_loop(3e6, 55.0)}
    model = {0.17: {"crossover": 4e6, "margin": 60.0, "dc_gain": 2000.0},
             0.83: {"crossover": 3e6, "margin": 48.0, "dc_gain": 2000.0}}
    # in % of the macro's crossover, so twice it reads 100, not 50
    assert model_bench.loop_agreement(macro, model) == pytest.approx((100.0, 7.0))


def test_loop_agreement_of_different_levels():
    macro = {0.17: macro_loop(2e6, 60.0), 0.83: macro_loop(3e6, 55.0)}
    with pytest.raises(BenchError, match=re.escape("loop levels differ: [0.83]")):
        model_bench.loop_agreement(macro, {0.17: {"crossover": 2e6, "margin": 60.0}})


def injected(gain):
    frequency = np.logspace(1, 9, 321)
    return frequency, gain / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 5e6) ** 2)


def test_injected_loops_keeps_each_level_apart(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(injection, "split_copy", lambda folder, netlist: (folder / "split.spice", []))
    monkeypatch.setattr(model_bench, "run", lambda folder, name, text: decks.append(text))
    monkeypatch.setattr(injection, "injected_loop",
                        lambda folder, name: injected({"level_0.17": 1000.0, "level_0.83": 3000.0}[name]))
    loops = model_bench.injected_loops(tmp_path, "header.spice", "cells.spice", VDD, [0.17, 0.83])

    assert loops == {0.17: injection.margins(*injected(1000.0)), 0.83: injection.margins(*injected(3000.0))}
    assert loops[0.17]["crossover"] < loops[0.83]["crossover"]
    assert "alter @vin[dc]=0.306" in decks[0] and "alter @vin[dc]=1.494" in decks[0]


def test_injected_loops_turns_a_loop_error_into_a_bench_error(tmp_path, monkeypatch):
    monkeypatch.setattr(injection, "split_copy", lambda folder, netlist: (folder / "split.spice", []))
    monkeypatch.setattr(model_bench, "run", lambda folder, name, text: None)
    monkeypatch.setattr(injection, "injected_loop", lambda folder, name: injected(-1000.0))
    with pytest.raises(BenchError, match="not that of a negative-feedback loop"):
        model_bench.injected_loops(tmp_path, "header.spice", "cells.spice", VDD, [0.17])


# AGREEMENT: SETTLING

def write_settle(folder, edges):
    folder.mkdir()
    write_raw(folder / "settle.raw", [(TRAN, step_record(edges))])
    return folder / "settle.raw"


def test_settle_agreement_compares_edge_with_edge(tmp_path):
    # the model rises slowly and falls fast, the macro the other way round
    macro = model_bench.edges_of(write_settle(tmp_path / "macro", [(1e-6, 0.1e-6), (11e-6, 0.3e-6)]))
    model = model_bench.edges_of(write_settle(tmp_path / "model", [(1e-6, 0.3e-6), (11e-6, 0.1e-6)]))
    assert macro == pytest.approx({"rise": 0.1e-6 * math.log(1000), "fall": 0.3e-6 * math.log(1000)}, rel=1e-2)
    assert model == pytest.approx({"rise": macro["fall"], "fall": macro["rise"]}, rel=1e-2)

    # 0.2 us over 0.1 us on the rise, 0.2 us over 0.3 us on the fall; rise against fall would read near 0
    assert model_bench.settle_agreement(macro, model) == pytest.approx(200.0, rel=2e-2)


def test_settle_agreement_without_an_edge():
    with pytest.raises(BenchError, match="lacks its rise or fall edge"):
        model_bench.settle_agreement({"rise": 1e-6, "fall": 1e-6}, {"rise": 1e-6})


def test_edges_of_a_record_with_one_edge(tmp_path):
    path = write_settle(tmp_path / "model", [(1e-6, 0.1e-6)])
    with pytest.raises(BenchError, match="settle.raw: input has no fall edge"):
        model_bench.edges_of(path)


def test_edges_of_names_the_record_that_fails(tmp_path):
    path = write_settle(tmp_path / "model", [(1e-6, 0.1e-6)])
    with pytest.raises(BenchError, match=re.escape(str(path))):
        model_bench.edges_of(path)


def test_edges_of_a_missing_or_garbled_record(tmp_path):
    path = tmp_path / "settle.raw"
    with pytest.raises(RawError, match=re.escape(f"{path}: raw file is missing")):
        model_bench.edges_of(path)
    write_raw(path, [(TRAN, step_record([(1e-6, 0.1e-6), (11e-6, 0.1e-6)]))])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawError, match=re.escape(f"{path}: truncated")):
        model_bench.edges_of(path)


# AGREEMENT: DISTORTION

def test_thd_agreement_picks_the_worst_point():
    macro = {(100e3, 1.0): -62.0, (30e3, 1.0): -65.0, (100e3, 0.4): -70.0}
    model = {(100e3, 1.0): -60.5, (30e3, 1.0): -66.0, (100e3, 0.4): -73.5}
    assert model_bench.thd_agreement(macro, model) == (pytest.approx(3.5), (100e3, 0.4))


def test_thd_agreement_of_different_points():
    macro = {(100e3, 1.0): -62.0, (30e3, 1.0): -65.0}
    with pytest.raises(BenchError, match=re.escape("distortion points differ: [(30000.0, 1.0)]")):
        model_bench.thd_agreement(macro, {(100e3, 1.0): -62.0})


# AGREEMENT DECKS

def test_settle_deck_of_the_macro():
    text = model_bench.settle_deck("header.spice", "cells.spice")
    assert ".include header.spice\n.include cells.spice\n" in text
    assert "xdut in en pad vdd 0 lysbuf" in text
    assert "$ROOT" not in text and "pre_osdi" not in text
    assert "write settle.raw v(in) v(pad)" in text


def test_settle_deck_of_the_model():
    text = model_bench.settle_deck("header.spice", "cells.spice", MODEL)
    assert ".include header.spice\n" in text and "cells.spice" not in text
    assert "ndut in en pad vdd 0 lysbuf_model\n.model lysbuf_model lysbuf a0=2500 fc=3e+06 " in text
    assert f".control\npre_osdi {model_bench.OSDI}\n" in text
    assert "xdut" not in text
    assert "write settle.raw v(in) v(pad)" in text


def test_settle_deck_of_the_model_with_a_macro_probe(tmp_path, monkeypatch):
    deck = tmp_path / "settle.sp"
    deck.write_text(model_bench.SETTLE_DECK.read_text().replace(".save v(in) v(pad)", ".save v(in) v(pad) v(xdut.sns)"))
    monkeypatch.setattr(model_bench, "SETTLE_DECK", deck)
    assert "v(xdut.sns)" in model_bench.settle_deck("header.spice", "cells.spice")
    with pytest.raises(BenchError, match="the model's deck still probes a net of the macro"):
        model_bench.settle_deck("header.spice", "cells.spice", MODEL)


def test_bench_copy_of_a_bench_without_the_device(tmp_path):
    deck = tmp_path / "settle.sp"
    text = model_bench.SETTLE_DECK.read_text()
    deck.write_text(text.replace("xdut in en pad vdd 0 lysbuf", "xdut in en pad vdd 0 other"))
    with pytest.raises(BenchError, match=re.escape(f"{deck}: no line 'xdut in en pad vdd 0 lysbuf'")):
        model_bench.bench_copy(deck, "header.spice", "cells.spice", MODEL)


@pytest.mark.parametrize("model", [None, MODEL])
def test_points_deck_steps_through_the_points(model):
    text = model_bench.points_deck("header.spice", "cells.spice", POINTS, model)
    assert "bin in 0 v = pwl(v(ctl), 0, 0.15, 1, 1.65, 2, 0.54, 3, 0.8, 4, 1.26)" in text
    assert "dc vctl 0 4 1\nwrite points.raw v(in) v(pad)" in text
    assert ("pre_osdi" in text) == (model is not None)
    assert ("xdut" in text) == (model is None)


def test_profile_deck_writes_a_record_a_level():
    text = model_bench.profile_deck("header.spice", "cells.spice", [0.27, 0.9, 1.53])
    assert "vin vins 0 dc 0.27 ac 1\nrin vins in 10000\n" in text
    for index, level in enumerate([0.27, 0.9, 1.53]):
        assert (f"alter @vin[dc]={level:g}\nac dec 10 10 10meg\nwrite level{index}.raw v(in) v(xdut.sns)\n"
                "destroy all\n") in text
    assert text.count("write ") == 3
    assert "pre_osdi" not in text and ".include cells.spice" in text
