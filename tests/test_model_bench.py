import math
import re
import shutil

import numpy as np
import pytest

from lysbuf_meas import model_bench
from lysbuf_meas.measure import worst_max
from lysbuf_meas.model import loop_figures
from lysbuf_meas.model_bench import (FIT_ROUNDS, FIT_TOLERANCE, PERIODS, SETTLE, BenchError, fit, loop_of,
                                     thd_of, wake_errors, wake_times)
from test_benches import TRAN, VDD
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

def test_wake_deck_of_the_macro_writes_enb():
    text = model_bench.wake_deck("header.spice", "cells.spice")
    writes = [line.strip() for line in text.splitlines() if line.strip().startswith(("write ", ".save "))]
    assert len(writes) == 3
    assert all(line.endswith(" v(en) v(in) v(pad) v(xdut.enb)") for line in writes)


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
        if name == "loop":
            # one pole from a gain of 1e4 crosses 0 dB within 5e-9 of the unity-gain frequency
            frequency = np.logspace(1, 9, 321)
            loop = 1e4 / (1 + 1j * frequency * 1e4 / loop_response(values["fc"]))
            write_raw(folder / "loop.raw", [(AC, {"frequency": frequency + 0j, "v(in)": np.ones(321) + 0j,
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

    assert [name for name, _ in runs] == ["loop", "slew"] * (FIT_ROUNDS + 1)
    assert all("pre_osdi" in text and "ndut in en pad vdd 0 lysbuf_model" in text for _, text in runs)


def test_fit_of_the_crossover_alone(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(model_bench, "run", fake_ngspice(measured_loop, runs))
    model, residual = fit(tmp_path, "header.spice", "cells.spice", VDD, dict(MODEL), {"crossover": 2.8e6})
    assert model["fc"] == pytest.approx(2.8e6 / 0.9, rel=1e-5)
    assert residual <= FIT_TOLERANCE
    assert (model["sr_rise"], model["sr_fall"]) == (MODEL["sr_rise"], MODEL["sr_fall"])
    assert [name for name, _ in runs] == ["loop"] * (FIT_ROUNDS + 1)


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
    model = {"a0": 2000.0, "rprot": 300.0, "g_lo": 0.9, "g_hi": 1.1, "g_bump": 0.0, "v_sw": 0.8, "w_sw": 0.05}
    sweep = {"offset_low": 0.4e-3, "offset_high": -0.6e-3, "pad_low": 0.306, "pad_high": 1.494}
    offsets = model_bench.input_offsets(model, sweep, VDD)

    # the model's steady state: pad = in + vos - (pad - VDD/2) / (loop gain at the level)
    loop_gain = 2000 * 10e3 / (10e3 + 300)
    for side, end, gain in (("low", "vos_p", 0.9), ("high", "vos_n", 1.1)):
        pad = sweep[f"pad_{side}"]
        model_offset = offsets[end] - (pad - VDD / 2) / (loop_gain * gain)
        assert model_offset == pytest.approx(sweep[f"offset_{side}"], abs=1e-9)
