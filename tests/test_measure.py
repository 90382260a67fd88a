import math

import numpy as np
import pytest

from lysbuf_meas.measure import (MeasureError, crossing, crossings, esd_figures, excursion,
                                 distortion_dbc, first_entry, harmonic_amplitudes, input_kick, release_kick, settle_time,
                                 thd_dbc, worst_max, worst_min)


# CROSSINGS

def test_crossing_direction():
    time = np.array([0.0, 2.0, 4.0, 6.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossing(time, value, 0.25, "rising") == pytest.approx(0.5)
    assert crossing(time, value, 0.25, "falling") == pytest.approx(5.5)


def test_crossing_first_and_last():
    time = np.arange(9.0)
    value = np.array([0, 1, 0, 0, 1, 1, 0, 1, 1], dtype=float)
    np.testing.assert_allclose(crossings(time, value, 0.5, "rising"), [0.5, 3.5, 6.5])
    assert crossing(time, value, 0.5, "rising", which="last") == pytest.approx(6.5)
    assert crossing(time, value, 0.5, "falling", which="last") == pytest.approx(5.5)


def test_no_crossing():
    with pytest.raises(MeasureError, match="never crosses 2"):
        crossing([0, 1, 2], [0, 1, 0], 2.0, "rising")


# SETTLING

@pytest.mark.parametrize("tau", [1e-7, 3e-7])
@pytest.mark.parametrize("tol", [1e-3, 2e-3])
@pytest.mark.parametrize("final", [None, 1.0])
def test_settle_rising_exponential(tau, tol, final):
    time = np.linspace(0, 20 * tau, 20001)
    value = 1 - np.exp(-time / tau)
    assert settle_time(time, value, 0.0, tol, final=final) == pytest.approx(tau * np.log(1 / tol), rel=1e-2)


@pytest.mark.parametrize("tau", [1e-7, 3e-7])
def test_settle_falling_exponential(tau):
    time = np.linspace(0, 20 * tau, 20001)
    value = 0.4 + np.exp(-time / tau)
    assert settle_time(time, value, 0.0, 1e-3) == pytest.approx(tau * np.log(1000), rel=1e-2)


def test_settle_counts_from_start():
    time = np.linspace(0, 10e-6, 10001)
    start = 2.5e-6
    value = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / 0.5e-6))
    assert settle_time(time, value, start, 1e-3) == pytest.approx(0.5e-6 * np.log(1000), rel=1e-2)


def test_settle_takes_last_exit():
    time = np.arange(11.0)
    value = np.array([0, 1, 1.01, 1, 1, 1, 1, 1, 1, 1, 1])
    assert settle_time(time, value, 0.0, 1e-3) == pytest.approx(2.9)


def test_settle_inside_band_is_zero():
    time = np.linspace(0, 1, 101)
    value = 1 + 1e-4 * np.sin(time * 50)
    assert settle_time(time, value, 0.2, 1e-3, final=1.0) == 0.0


@pytest.mark.parametrize("final", [None, 1.0])
def test_settle_refuses_moving_signal(final):
    tau = 1e-6
    time = np.linspace(0, 4 * tau, 4001)
    value = 1 - np.exp(-time / tau)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, value, 0.0, 1e-3, final=final)


def test_settle_refuses_ramp_at_end():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.97, 0.0, (time - 0.97) * 0.5)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, value, 0.0, 1e-3)


def test_first_entry():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 0.99, 1.0])
    assert first_entry(time, value, 1.0, 0.02) == pytest.approx(1 + 0.48 / 0.49)
    assert first_entry(time, value, 0.5, 0.6) == 0.0


# ESD CLAMP

# EXCURSION

def test_excursion_overshoot_above_rising_span():
    time = np.linspace(0.0, 10.0, 1001)
    value = np.where(time < 2.0, 0.2, 1.0 + 0.5 * np.exp(-(time - 2.0)))
    # from 0.2 to 1.0, with a peak of 1.5 at 2
    assert excursion(time, value, 1.0) == pytest.approx(0.5, abs=1e-3)


def test_excursion_jump_toward_rail_on_falling_span():
    time = np.linspace(0.0, 4.0, 401)
    value = np.interp(time, [0.0, 1.0, 2.0, 4.0], [1.0, 1.6, 0.4, 0.4])
    assert excursion(time, value, 0.0) == pytest.approx(0.6)
    # run backwards, it rises from 0.4 to 1.0 through the same peak
    assert excursion(time, value[::-1], 0.0) == pytest.approx(0.6)


def test_excursion_counts_only_after_start():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([5.0, 1.0, 1.5, 2.0])
    assert excursion(time, value, 1.0) == 0.0
    assert excursion(time, value, 0.0) == pytest.approx(1.0)


def test_excursion_start_outside_record():
    with pytest.raises(MeasureError, match="outside the record"):
        excursion([0.0, 1.0], [0.0, 1.0], 2.0)


# RELEASE KICK

def approach(time, start, begin, final, tau=0.5):
    return np.where(time < start, begin, final + (begin - final) * np.exp(-(time - start) / tau))


def bump(time, centre, height, width=0.05):
    return height * np.exp(-((time - centre) / width) ** 2)


@pytest.mark.parametrize("begin, final, height", [
    (0.3, 1.2, -0.03),      # below its final value, kicked further down
    (1.2, 0.3, 0.03),       # above it, kicked further up
])
def test_release_kick_the_wrong_way(begin, final, height):
    time = np.linspace(0.0, 10.0, 10001)
    value = approach(time, 2.5, begin, final) + bump(time, 2.2, height)
    assert release_kick(time, value, 2.0) == pytest.approx(0.03, abs=1e-4)


@pytest.mark.parametrize("begin, final", [(0.3, 1.2), (1.2, 0.3)])
def test_release_kick_of_a_steady_approach_is_zero(begin, final):
    time = np.linspace(0.0, 10.0, 10001)
    assert release_kick(time, approach(time, 2.5, begin, final), 2.0) == 0.0


@pytest.mark.parametrize("begin, final, height", [(0.3, 1.2, 0.03), (1.2, 0.3, -0.03)])
def test_release_kick_toward_the_final_value_and_back(begin, final, height):
    # the pad moves away again by the bump's height on its way back
    time = np.linspace(0.0, 10.0, 10001)
    value = approach(time, 2.5, begin, final) + bump(time, 2.2, height)
    assert release_kick(time, value, 2.0) == pytest.approx(0.03, abs=1e-4)


@pytest.mark.parametrize("begin, final, height", [(0.3, 1.2, 0.08), (1.2, 0.3, -0.08)])
def test_release_kick_of_a_later_overshoot(begin, final, height):
    # the approach is over by 8, so the overshoot rises from the final value itself
    time = np.linspace(0.0, 20.0, 20001)
    value = approach(time, 2.5, begin, final, tau=0.2) + bump(time, 8.0, height)
    assert release_kick(time, value, 2.0) == pytest.approx(0.08, abs=1e-4)


def test_release_kick_counts_only_after_start():
    time = np.linspace(0.0, 10.0, 10001)
    value = approach(time, 2.5, 0.3, 1.2) + bump(time, 1.0, -0.2) + bump(time, 2.2, -0.01)
    assert release_kick(time, value, 2.0) == pytest.approx(0.01, abs=1e-4)
    assert release_kick(time, value, 0.0) == pytest.approx(0.2, abs=1e-4)


# INPUT KICK

@pytest.mark.parametrize("height", [0.027, -0.027])
def test_input_kick_keeps_its_sign(height):
    time = np.linspace(0.0, 10.0, 10001)
    source = np.full_like(time, 0.45)
    pin = source + bump(time, 3.0, height) + bump(time, 5.0, -height / 3)
    assert input_kick(time, pin, source, 2.0) == pytest.approx(height, abs=1e-5)


def test_input_kick_counts_only_after_start():
    time = np.linspace(0.0, 10.0, 10001)
    source = np.full_like(time, 1.35)
    pin = source + bump(time, 1.0, 0.1) + bump(time, 3.0, -0.004)
    assert input_kick(time, pin, source, 2.0) == pytest.approx(-0.004, abs=1e-5)
    assert input_kick(time, pin, source, 0.0) == pytest.approx(0.1, abs=1e-5)


def test_input_kick_start_outside_record():
    with pytest.raises(MeasureError, match="outside the record"):
        input_kick([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], 1.5)


def test_release_kick_start_outside_record():
    with pytest.raises(MeasureError, match="outside the record"):
        release_kick([0.0, 1.0], [0.0, 1.0], -0.5)


def test_esd_figures():
    time = np.linspace(0, 1, 11)
    pulse = np.interp(time, [0, 0.5, 1], [0, 1, 0])
    figures = esd_figures(1.8, 1.8 + 3.2 * pulse, 1.8 + 0.8 * pulse, 1.8 - 0.5 * pulse)
    assert figures["pad_rise"] == pytest.approx(3.2)
    assert figures["drain_ratio"] == pytest.approx(0.25)
    assert figures["sense_ratio"] == 0.0


def test_esd_without_pad_rise():
    with pytest.raises(MeasureError, match="never rises above VDD"):
        esd_figures(1.8, np.array([0.0, 1.7]), np.zeros(2), np.zeros(2))


# DISTORTION

def test_thd_of_known_harmonics():
    time = np.linspace(0, 50e-6, 20001)
    frequency = 100e3
    signal = 0.9 + 0.5 * np.sin(2 * np.pi * frequency * time)
    signal += 5e-4 * np.sin(4 * np.pi * frequency * time) + 5e-4 * np.cos(6 * np.pi * frequency * time)
    assert thd_dbc(time, signal, frequency, 4) == pytest.approx(20 * math.log10(math.sqrt(2) * 1e-3), abs=0.05)


def test_harmonic_amplitudes_in_order():
    time = np.linspace(0, 50e-6, 20001)
    phase = 2 * np.pi * 100e3 * time
    signal = 0.45 + 0.2 * np.sin(phase) + 3e-3 * np.cos(2 * phase + 0.4) + 1e-3 * np.sin(4 * phase - 1)
    found = harmonic_amplitudes(time, signal, 100e3, 4, highest=5)
    np.testing.assert_allclose(found, [0.45, 0.2, 3e-3, 0, 1e-3, 0], atol=2e-6)


def test_distortion_of_some_lines():
    assert distortion_dbc([3e-3, 4e-3], 0.5) == pytest.approx(-40.0)
    assert distortion_dbc([5e-3], 0.05) == pytest.approx(-20.0)
    with pytest.raises(MeasureError, match="no fundamental"):
        distortion_dbc([1e-3], 0.0)


def test_thd_needs_whole_periods():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError, match="shorter"):
        thd_dbc(time, np.sin(2 * np.pi * 100e3 * time), 100e3, 4)


# WORST CASE

@pytest.mark.parametrize("values", [
    {"esd_on": 0.2, "esd_off": 0.4},
    {"esd_off": 0.4, "esd_on": 0.2},
    {"a": 0.3, "esd_off": 0.4, "b": 0.1},
])
def test_worst_max(values):
    assert worst_max(values) == (0.4, "esd_off")


@pytest.mark.parametrize("values", [
    {"esd_on": 3.5, "esd_off": 3.2},
    {"esd_off": 3.2, "esd_on": 3.5},
    {"a": 3.3, "esd_off": 3.2, "b": 4.0},
])
def test_worst_min(values):
    assert worst_min(values) == (3.2, "esd_off")


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError, match="no cases"):
        worst_max({})
    with pytest.raises(MeasureError, match="case wake_low has no finite value"):
        worst_min({"wake_high": 1.0, "wake_low": float("nan")})
