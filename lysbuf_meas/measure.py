import math

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    pass


# CROSSINGS

def crossings(time, value, level, direction):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before, after = value[:-1], value[1:]
    if direction == "rising":
        index = np.flatnonzero((before < level) & (after >= level))
    elif direction == "falling":
        index = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, value, level, direction, which="first"):
    found = crossings(time, value, level, direction)
    if found.size == 0:
        raise MeasureError(f"signal never crosses {level:g} {direction}")
    return float(found[0] if which == "first" else found[-1])


# SETTLING

def settle_time(time, value, start, tol, final=None, end=None, tail=0.05):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if end is None:
        end = time[-1]
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"settling window {start:g} s to {end:g} s lies outside the record "
                           f"({time[0]:g} s to {time[-1]:g} s)")
    if not tol > 0:
        raise MeasureError(f"settling band {tol:g} is not positive")

    # window with its own end points
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    if final is None:
        final = v[-1]
    deviation = v - final
    outside = np.abs(deviation) > tol

    # A signal still moving at the end of the window must never pass as settled,
    # so the whole tail of the window has to lie inside the band.
    tail_start = end - tail * (end - start)
    if outside[t >= tail_start].any() or abs(np.interp(tail_start, t, v) - final) > tol:
        raise NotSettled(f"not settled, leaves the +-{tol:g} band around {final:g} "
                           f"in the last {tail:.0%} of the window {start:g} s to {end:g} s")
    if not outside.any():
        return 0.0

    # last exit, interpolated on the band edge
    last = np.flatnonzero(outside)[-1]
    edge = math.copysign(tol, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def first_entry(time, value, final, tol):
    time = np.asarray(time, dtype=float)
    deviation = np.asarray(value, dtype=float) - final
    inside = np.flatnonzero(np.abs(deviation) <= tol)
    if inside.size == 0:
        raise MeasureError(f"signal never comes within {tol:g} of {final:g}")
    first = inside[0]
    if first == 0:
        return float(time[0])
    edge = math.copysign(tol, deviation[first - 1])
    fraction = (deviation[first - 1] - edge) / (deviation[first - 1] - deviation[first])
    return float(time[first - 1] + fraction * (time[first] - time[first - 1]))


# OVERSHOOT BEYOND A SPAN

def excursion(time, value, start):
    # Largest distance of the signal outside the span between its value at start and its last value
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} lies outside the record ({time[0]:g} to {time[-1]:g})")
    initial = float(np.interp(start, time, value))
    low, high = sorted((initial, float(value[-1])))
    after = value[time >= start]
    return max(float(after.max()) - high, low - float(after.min()), 0.0)


# KICK AFTER A RELEASE

def release_kick(time, value, start):
    """Largest rise of |value - final value| above its least value since start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} lies outside the record ({time[0]:g} to {time[-1]:g})")
    after = np.concatenate(([np.interp(start, time, value)], value[time > start]))
    distance = np.abs(after - float(value[-1]))
    return float(np.max(distance - np.minimum.accumulate(distance)))


# PIN AGAINST ITS SOURCE

def input_kick(time, pin, source, start):
    """The signed largest departure of pin from source after start."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} lies outside the record ({time[0]:g} to {time[-1]:g})")
    after = time >= start
    departure = np.asarray(pin, dtype=float)[after] - np.asarray(source, dtype=float)[after]
    return float(departure[np.argmax(np.abs(departure))])


# ESD CLAMP

def esd_figures(vdd, pad, drv, sns):
    pad_rise = float(np.max(pad)) - vdd
    if pad_rise <= 0:
        raise MeasureError(f"pad peak never rises above VDD ({vdd:g} V), clamp ratios are undefined")

    # A node that stays below VDD has no rise, so its ratio is 0 rather than negative.
    drain_rise = max(float(np.max(drv)) - vdd, 0.0)
    sense_rise = max(float(np.max(sns)) - vdd, 0.0)
    return {"pad_rise": pad_rise,
            "drain_ratio": drain_rise / pad_rise,
            "sense_ratio": sense_rise / pad_rise}


# DISTORTION

def harmonic_amplitudes(time, signal, frequency, periods, highest=10):
    """Amplitudes of the orders 0 (the mean) to highest over the last whole periods of a record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods")
    points = 64 * periods * highest
    grid = time[-1] - span + np.arange(points) * span / points
    spectrum = 2 * np.abs(np.fft.rfft(np.interp(grid, time, signal))) / points
    spectrum[0] /= 2
    return spectrum[periods * np.arange(highest + 1)]


def distortion_dbc(lines, fundamental):
    """Root sum square of some harmonic amplitudes over the fundamental's, in dB."""
    if not fundamental > 0:
        raise MeasureError("no fundamental in the record")
    return 20 * math.log10(max(math.sqrt(float(np.sum(np.square(lines)))), 1e-15) / fundamental)


def thd_dbc(time, signal, frequency, periods, harmonics=9):
    """THD of the last whole periods of a record, from its harmonics 2 to harmonics + 1."""
    lines = harmonic_amplitudes(time, signal, frequency, periods, harmonics + 1)
    return distortion_dbc(lines[2:], lines[1])


# WORST CASE

def worst_max(values):
    return _worst(values, max)


def worst_min(values):
    return _worst(values, min)


def _worst(values, pick):
    if not values:
        raise MeasureError("no cases to pick the worst from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"case {name} has no finite value ({value})")
    name = pick(values, key=values.get)
    return values[name], name
