import numpy as np

from .measure import MeasureError, crossing

# BIAS

def ready_delay(time, enable, release):
    """From en at 50% to the released enable (enb) falling through 50% of its swing."""
    enable = np.asarray(enable, dtype=float)
    release = np.asarray(release, dtype=float)
    start = crossing(time, enable, (enable.min() + enable.max()) / 2, "rising")
    level = (release.min() + release.max()) / 2
    return crossing(time, release, level, "falling", which="last") - start


# LOOP

def loop_figures(frequency, loop):
    """Crossover, phase margin and low-frequency gain of a loop gain T(f)."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossover = crossing(np.log10(frequency), magnitude, 0.0, "falling")
    margin = 180 + float(np.interp(crossover, np.log10(frequency), phase))
    return {"crossover": 10 ** crossover, "margin": margin, "dc_gain": float(np.abs(loop[0]))}


# SLEW

def slew_rate(time, pad, start, stop):
    """Mean slope between 20% and 80% of the pad's swing inside [start, stop], as a magnitude."""
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    part_time, part = time[window], pad[window]
    first, last = float(part[0]), float(part[-1])
    if abs(last - first) < 1e-3:
        raise MeasureError("the pad does not move in the window")
    direction = "rising" if last > first else "falling"
    low = crossing(part_time, part, first + 0.2 * (last - first), direction)
    high = crossing(part_time, part, first + 0.8 * (last - first), direction)
    return 0.6 * abs(last - first) / (high - low)


# HANDOVER

def handover_profile(levels, figures, reference):
    """Fit figure(level) / reference with g_lo (1 - s) + g_hi s + g_bump sech^2, s a tanh step at v_sw."""
    levels = np.asarray(levels, dtype=float)
    ratio = np.asarray(figures, dtype=float) / reference
    if len(levels) < 5:
        raise MeasureError(f"{len(levels)} levels are too few to fit the handover")
    best = None
    span = levels.max() - levels.min()
    for centre in np.linspace(levels.min(), levels.max(), 61):
        for width in np.geomspace(0.01 * span, 0.5 * span, 40):
            x = (levels - centre) / width
            share = 0.5 * (1 + np.tanh(x))
            basis = np.column_stack([1 - share, share, 1 / np.cosh(x) ** 2])
            weights, *_ = np.linalg.lstsq(basis, ratio, rcond=None)
            error = float(np.sum((basis @ weights - ratio) ** 2))
            if best is None or error < best[0]:
                best = (error, centre, width, weights)
    _, centre, width, (low, high, bump) = best
    return {"g_lo": float(low), "g_hi": float(high), "g_bump": float(bump), "v_sw": float(centre),
            "w_sw": float(width)}


# PROFILES OVER THE INPUT LEVEL
# A cubic spline in u = (level - v_lo)/(v_hi - v_lo) with nine inner knots at u = 0.1 ... 0.9, in the
# truncated-power form that model/lysbuf.va evaluates: p0 + p1 u + p2 u^2 + p3 u^3 + sum d_k (u - k/10)^3,
# each (u - k/10)^3 taken only where it is positive. Outside [0, 1] the model holds the end value.
KNOTS = [index / 10 for index in range(1, 10)]


def spline_basis(u):
    u = np.asarray(u, dtype=float)
    return np.column_stack([np.ones_like(u), u, u ** 2, u ** 3] + [np.clip(u - knot, 0, None) ** 3 for knot in KNOTS])


def spline_names(prefix):
    return [f"{prefix}_p{power}" for power in range(4)] + [f"{prefix}_d{index}" for index in range(1, 10)]


def spline_profile(levels, values, prefix):
    """Least-squares spline through values(levels), its coefficients named after prefix, and its worst residual."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(levels) < 2 * len(spline_names(prefix)):
        raise MeasureError(f"{len(levels)} levels are too few for a spline of {len(spline_names(prefix))} coefficients")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the profile's levels do not rise")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the profile holds non-finite values")
    u = (levels - levels[0]) / (levels[-1] - levels[0])
    basis = spline_basis(u)
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = float(np.max(np.abs(basis @ weights - values)))
    return dict(zip(spline_names(prefix), (float(weight) for weight in weights))), residual


def spline_at(level, model, prefix):
    """The model's spline named prefix at an input level, held at its end values outside the profile run."""
    u = min(max((level - model["v_lo"]) / (model["v_hi"] - model["v_lo"]), 0.0), 1.0)
    return float(spline_basis([u])[0] @ np.array([model[name] for name in spline_names(prefix)]))


# SERIES RESISTOR

def series_resistance(drive, pad, middle, load):
    """Median of (drv - pad) over the load current where the load draws 20 uA or more."""
    drive = np.asarray(drive, dtype=float)
    pad = np.asarray(pad, dtype=float)
    current = (pad - middle) / load
    used = np.abs(current) >= 20e-6
    if used.sum() < 3:
        raise MeasureError("too few points with load current to measure the series resistance")
    return float(np.median((drive[used] - pad[used]) / current[used]))

