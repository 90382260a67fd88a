import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loop as injection
from . import spice
from .__main__ import BenchError as RecordError
from .__main__ import settle_edges, wake_case
from .measure import MeasureError, thd_dbc, worst_max
from .model import handover_profile, loop_figures, ready_delay, series_resistance, slew_rate, spline_at, spline_profile
from .raw import RawError, read_vectors

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "lysbuf.osdi"
WAKE = ROOT / "bench" / "wake.sp"
SETTLE_DECK = ROOT / "bench" / "settle.sp"
# Nets of the macro that the wake deck saves. A net inside a block has another name in the extracted
# netlist, which signoff maps for a deck bench but not for this command, so it is dropped for both.
INNER_PROBES = ("v(xdut.xin.tailn)",)
MACRO_PROBES = ("v(xdut.enb)",) + INNER_PROBES
LOAD = 10e3        # Ohm, to VDD/2 in every bench
LOAD_CAPACITANCE = 20e-12
SOURCE = 10e3      # Ohm, in front of the in pin in every bench
# 49 levels of VDD, 26 mV apart at 1.8 V, so the handover (about 0.3 V wide) holds a dozen of them;
# the middle one is VDD/2, the profile's reference
PROFILE_LEVELS = [0.15 + 0.7 * index / 48 for index in range(49)]
PROFILE_SWEEP = "dec 10 10 10meg"
CAPACITANCE_FREQUENCY = 100e3   # Hz, where the in pin's capacitance is read, the distortion rows' frequency


class BenchError(Exception):
    pass


# DECKS
# Each deck runs the extracted macro (xdut) or the model (ndut) in the same test circuit.

def device(model):
    if model is None:
        return "xdut in en pad vdd 0 lysbuf"
    values = " ".join(f"{name}={value:.6g}" for name, value in model.items())
    return f"ndut in en pad vdd 0 lysbuf_model\n.model lysbuf_model lysbuf {values}"


def deck(title, sources, analysis, model, header, netlist):
    lines = [f"lysbuf {title}", f".include {header}"]
    if model is None:
        lines.append(f".include {netlist}")
    lines += [device(model), "vdd vdd 0 {vdd}", "rl pad mid 10k", "vmid mid 0 {vdd/2}", "cl pad 0 20p",
              sources, ".control"]
    if model is not None:
        lines.append(f"pre_osdi {OSDI}")
    lines += ["set num_threads=1", analysis, ".endc", ".end", ""]
    return "\n".join(lines)


def ready_deck(header, netlist, vdd):
    sources = f"vin vins 0 {vdd / 2}\nrin vins in 10k\nven ens 0 pwl(0 0 1u 0 1.01u {vdd})\nren ens en 1k"
    return deck("bias start-up", sources, "tran 5n 15u\nwrite ready.raw v(en) v(xdut.enb)", None, header, netlist)


def loop_deck(header, netlist, vdd, level, name, model=None):
    sense = "v(xdut.sns)" if model is None else "v(pad)"
    sources = f"vin vins 0 dc {level} ac 1\nrin vins in 10k\nren vdd en 1k"
    return deck("loop gain", sources, f"ac dec 40 10 1g\nwrite {name}.raw v(in) {sense}", model, header, netlist)


def slew_deck(header, netlist, vdd, model=None):
    low, high = vdd / 4, 3 * vdd / 4
    sources = (f"vin vins 0 pwl(0 {low} 4u {low} 4.001u {high} 8u {high} 8.001u {low})\n"
               "rin vins in 10k\nren vdd en 1k")
    return deck("large step", sources, "tran 10n 12u\nwrite slew.raw v(in) v(pad)", model, header, netlist)


def sweep_deck(header, netlist, vdd, model=None):
    drive = " v(xdut.drv)" if model is None else ""
    sources = "vin in 0 0\nren vdd en 1k"
    return deck("input sweep", sources, f"dc vin 0 {vdd} 0.05\nwrite sweep.raw v(in) v(pad){drive}",
                model, header, netlist)


def bench_copy(path, header, netlist, model=None):
    """A bench deck with the macro or the model in place of the schematic's top."""
    # a fixture that the deck shares with another bench is read in, so its top can be replaced
    text = re.sub(r"^\.include \$ROOT/(bench/\S+)$", lambda found: (ROOT / found[1]).read_text(), path.read_text(),
                  flags=re.M)
    for line in (".include $ROOT/circuit/lysbuf.sp", "xdut in en pad vdd 0 lysbuf", ".control\n"):
        if line not in text:
            raise BenchError(f"{path}: no line '{line.strip()}' to take the device under test from")
    text = text.replace(".include $ROOT/circuit/lysbuf.sp", f".include {header}" if model is not None
                        else f".include {header}\n.include {netlist}")
    text = text.replace("xdut in en pad vdd 0 lysbuf", device(model))
    # ngspice refuses a write that names a missing vector, and the model has no enb or tail.
    for probe in INNER_PROBES if model is None else MACRO_PROBES:
        text = text.replace(f" {probe}", "")
    if model is not None:
        if "xdut." in text:
            raise BenchError(f"{path}: the model's deck still probes a net of the macro")
        text = text.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    return text


def wake_deck(header, netlist, model=None):
    return bench_copy(WAKE, header, netlist, model)


def settle_deck(header, netlist, model=None):
    return bench_copy(SETTLE_DECK, header, netlist, model)


def profile_deck(header, netlist, levels):
    """The closed loop's AC response at each input level, one record a level, in one run."""
    sources = f"vin vins 0 dc {levels[0]:.6g} ac 1\nrin vins in {SOURCE:g}\nren vdd en 1k"
    analysis = []
    for index, level in enumerate(levels):
        analysis += [f"alter @vin[dc]={level:.6g}", f"ac {PROFILE_SWEEP}",
                     f"write level{index}.raw v(in) v(xdut.sns)", "destroy all"]
    return deck("profile over the input level", sources, "\n".join(analysis), None, header, netlist)


def points_deck(header, netlist, points, model=None):
    """DC points of the input, one a step of vctl, as the swing bench takes its end points."""
    corners = ", ".join(f"{index}, {level:.6g}" for index, level in enumerate(points))
    sources = f"vctl ctl 0 0\nbin in 0 v = pwl(v(ctl), {corners})\nren vdd en 1k"
    return deck("input points", sources, f"dc vctl 0 {len(points) - 1} 1\nwrite points.raw v(in) v(pad)",
                model, header, netlist)


# Sine of vpp about VDD/2 after 5 us of wake-up; the last four of eight periods are kept.
SETTLE = 5e-6
PERIODS = 4


def thd_deck(header, netlist, vdd, frequency, vpp, model=None):
    stop = SETTLE + 2 * PERIODS / frequency
    sources = (f"vin vins 0 sin({vdd / 2} {vpp / 2} {frequency} {SETTLE})\n"
               "rin vins in 10k\nren vdd en 1k")
    return deck("sine", sources, f"tran {1 / (400 * frequency):.6g} {stop:.6g}\nwrite thd.raw v(pad)",
                model, header, netlist)


def thd_of(folder, frequency):
    vectors = read_vectors(folder / "thd.raw", ["time", "v(pad)"])
    return thd_dbc(vectors["time"], vectors["v(pad)"], frequency, PERIODS)


# RUNS

def run(folder, name, text):
    try:
        spice.run(folder, name, text, 1800)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


def loop_of(path, sense):
    vectors = read_vectors(path, ["frequency", "v(in)", sense])
    return np.real(vectors["frequency"]), injection.closed_loop_formula(vectors["v(in)"], vectors[sense])


WAKE_CASES = 10


def wake_times(folder, count=WAKE_CASES):
    times, excursions = {}, {}
    for path in sorted(folder.glob("wake_*.raw")):
        try:
            times[path.stem], excursions[path.stem], reason = wake_case(path)
        except MeasureError as error:
            raise BenchError(f"{path}: {error}") from None
        if reason:
            raise BenchError(f"{path}: did not wake ({reason})")
    if len(times) != count:
        raise BenchError(f"{folder}: {len(times)} wake cases instead of {count}")
    return times, excursions


def wake_errors(transistors, model, t_ready=0.0):
    """Per case, the model's wake-up time less t_ready against the macro's, in percent of the macro's."""
    if set(transistors) != set(model):
        raise BenchError(f"wake cases differ: {sorted(set(transistors) ^ set(model))}")
    errors = {}
    for case, time in transistors.items():
        if time - t_ready <= 0:
            raise BenchError(f"{case}: the macro wakes {time * 1e6:.4g} us after en, before t_ready")
        errors[case] = abs(model[case] - time) / (time - t_ready) * 100
    return errors


# PARAMETERS
# Every parameter comes from a block run of the extracted macro at this corner, never from the
# wake-up waveform that the model is compared with.

def bias_parameters(folder, header, netlist, vdd):
    run(folder, "ready", ready_deck(header, netlist, vdd))
    vectors = read_vectors(folder / "ready.raw", ["time", "v(en)", "v(xdut.enb)"])
    return {"t_ready": ready_delay(vectors["time"], vectors["v(en)"], vectors["v(xdut.enb)"])}


def sweep_of(folder, vdd):
    """Swing ends and the offsets at 0.17 and 0.83 of VDD of a DC sweep."""
    vectors = read_vectors(folder / "sweep.raw", ["v(in)", "v(pad)"])
    source, pad = vectors["v(in)"], vectors["v(pad)"]
    return {"swing_low": float(pad[0]), "swing_high": vdd - float(pad[-1]),
            "offset_low": float(np.interp(0.17 * vdd, source, pad - source)),
            "offset_high": float(np.interp(0.83 * vdd, source, pad - source)),
            "pad_low": float(np.interp(0.17 * vdd, source, pad)),
            "pad_high": float(np.interp(0.83 * vdd, source, pad))}


def output_parameters(folder, header, netlist, vdd):
    """h_lo and h_hi at drv, where the model applies them, and Rprot; the macro's sweep figures beside."""
    run(folder, "sweep", sweep_deck(header, netlist, vdd))
    vectors = read_vectors(folder / "sweep.raw", ["v(in)", "v(pad)", "v(xdut.drv)"])
    drive = vectors["v(xdut.drv)"]
    model = {"h_lo": float(drive[0]), "h_hi": vdd - float(drive[-1]),
             "rprot": series_resistance(drive, vectors["v(pad)"], vdd / 2, LOAD)}
    return model, sweep_of(folder, vdd)


def injected_loops(folder, header, netlist, vdd, levels):
    """The macro's loop broken at the input pairs' sense-side gates by double injection (the loop
    bench's split and deck) at each level, a fraction of VDD: crossover, margins and DC gain."""
    try:
        split, _ = injection.split_copy(folder, netlist)
        runs = [(f"level_{level:g}", level * vdd, injection.SWEEP) for level in levels]
        run(folder, "injection", injection.injection_deck(header, split, levels[0] * vdd, runs, closed=False))
        return {level: injection.margins(*injection.injected_loop(folder, f"level_{level:g}")) for level in levels}
    except injection.LoopError as error:
        raise BenchError(str(error)) from None


def loop_parameters(folder, header, netlist, vdd, rprot):
    """a0, fc and f2 from the loop at VDD/2, broken by double injection; its figures beside."""
    middle = injected_loops(folder, header, netlist, vdd, [0.5])[0.5]

    # The model draws Rprot and the bench's 20 pF itself, so their pole's phase at the crossover
    # is taken out of the phase margin before the second pole is fitted.
    pad_pole = 1 / (2 * math.pi * rprot * LOAD_CAPACITANCE)
    rest = 90 - middle["phase_margin"] - math.degrees(math.atan(middle["crossover"] / pad_pole))
    if rest <= 0:
        raise BenchError(f"phase margin {middle['phase_margin']:.1f} deg leaves no second pole beside the pad pole")
    model = {"a0": 10 ** (middle["dc_gain_db"] / 20) * (LOAD + rprot) / LOAD, "fc": middle["crossover"],
             "f2": middle["crossover"] / math.tan(math.radians(rest))}
    return model, middle


def profile_of(folder, levels, crossover):
    """The pairs' gm over the input level, over gm at the middle level, and the in pin's capacitance.

    The gm is read as the closed loop's gain a decade below the crossover, where the loop is an
    integrator whose gain follows gm. The crossover itself also moves with the poles near it, so it
    swings wider than the gm that sets the follower's error at 100 kHz. The capacitance is the
    imaginary part of the pin's admittance, its current taken from the drop across the source."""
    probe = math.log10(crossover / 10)
    gains, capacitances = [], []
    for index in range(len(levels)):
        path = folder / f"level{index}.raw"
        vectors = read_vectors(path, ["frequency", "v(in)", "v(xdut.sns)"])
        frequency, pin = np.real(vectors["frequency"]), vectors["v(in)"]
        loop = injection.closed_loop_formula(pin, vectors["v(xdut.sns)"])
        if not frequency[0] <= CAPACITANCE_FREQUENCY <= frequency[-1] or not frequency[0] <= 10 ** probe <= frequency[-1]:
            raise BenchError(f"{path}: the record does not reach {CAPACITANCE_FREQUENCY:g} Hz and {10 ** probe:.4g} Hz")
        gains.append(float(np.interp(probe, np.log10(frequency), np.abs(loop))))
        admittance = (1 - pin) / (SOURCE * pin)
        at = int(np.argmin(np.abs(frequency - CAPACITANCE_FREQUENCY)))
        if abs(frequency[at] / CAPACITANCE_FREQUENCY - 1) > 1e-6:
            raise BenchError(f"{path}: no point at {CAPACITANCE_FREQUENCY:g} Hz")
        capacitances.append(float(np.imag(admittance[at])) / (2 * math.pi * CAPACITANCE_FREQUENCY))
    middle = len(levels) // 2
    return np.array(gains) / gains[middle], np.array(capacitances)


def profile_parameters(folder, header, netlist, vdd, crossover):
    """The gm and capacitance splines over the input level, and the handover's place and width."""
    levels = [level * vdd for level in PROFILE_LEVELS]
    run(folder, "profile", profile_deck(header, netlist, levels))
    gains, capacitances = profile_of(folder, levels, crossover)
    model = {"v_lo": levels[0], "v_hi": levels[-1]}
    gm, gm_left = spline_profile(levels, gains, "g")
    pin, pin_left = spline_profile(levels, capacitances, "c")
    handover = handover_profile(levels, gains, 1.0)
    model.update(gm)
    model.update(pin)
    model.update({"v_sw": handover["v_sw"], "w_sw": handover["w_sw"]})
    return model, {"levels": levels, "gm": gains, "capacitance": capacitances, "gm_left": gm_left,
                   "capacitance_left": pin_left}


def input_offsets(model, sweep, vdd):
    """Offsets that put the model's pad minus in on the macro's at 0.17 and 0.83 of VDD.

    pad - in of the sweep already holds the finite-gain error, which the model's a0 adds again,
    so that error is taken out first."""
    loop_gain = model["a0"] * LOAD / (LOAD + model["rprot"])
    return {"vos_p": sweep["offset_low"]
            + (sweep["pad_low"] - vdd / 2) / (loop_gain * spline_at(0.17 * vdd, model, "g")),
            "vos_n": sweep["offset_high"]
            + (sweep["pad_high"] - vdd / 2) / (loop_gain * spline_at(0.83 * vdd, model, "g"))}


def slew_of(folder):
    """Rising and falling slew rates of the large-step deck."""
    vectors = read_vectors(folder / "slew.raw", ["time", "v(pad)"])
    return {"sr_rise": slew_rate(vectors["time"], vectors["v(pad)"], 4e-6, 8e-6),
            "sr_fall": slew_rate(vectors["time"], vectors["v(pad)"], 8e-6, 12e-6)}


def parameters(folder, header, netlist, vdd, bias=True):
    model = bias_parameters(folder, header, netlist, vdd) if bias else {}
    output, sweep = output_parameters(folder, header, netlist, vdd)
    model.update(output)
    loop, middle = loop_parameters(folder, header, netlist, vdd, model["rprot"])
    model.update(loop)
    profile, read = profile_parameters(folder, header, netlist, vdd, middle["crossover"])
    model.update(profile)
    model.update(input_offsets(model, sweep, vdd))
    run(folder, "slew", slew_deck(header, netlist, vdd))
    slew = slew_of(folder)
    model.update(slew)
    model, residual = fit(folder / "fit", header, netlist, vdd, model, {"crossover": middle["crossover"], **slew})
    return model, {"sweep": sweep, "loop": middle, "slew": slew, "residual": residual, "profile": read}


# The model's own Rprot, load divider and pad pole pull its crossover and slope a little below the
# fitted values, so both are scaled until the model measures as the macro does.
FIT_ROUNDS = 3
FIT_TOLERANCE = 1.0   # percent left between model and macro


def fit(folder, header, netlist, vdd, model, target):
    """Trims fc, and sr_rise and sr_fall where target has them, to the macro's figures."""
    slew = "sr_rise" in target
    for _ in range(FIT_ROUNDS):
        measured = model_response(folder, header, netlist, vdd, model, slew)
        for name in target:
            model["fc" if name == "crossover" else name] *= target[name] / measured[name]
    measured = model_response(folder, header, netlist, vdd, model, slew)
    residual = max(abs(measured[name] / target[name] - 1) * 100 for name in target)
    if not residual <= FIT_TOLERANCE:
        worst = max(target, key=lambda name: abs(measured[name] / target[name] - 1))
        raise BenchError(f"the fit leaves {residual:.3g}% between model and macro in {worst} "
                         f"after {FIT_ROUNDS} rounds")
    return model, residual


def model_response(folder, header, netlist, vdd, model, slew=True):
    measured = {"crossover": model_loop(folder, header, netlist, vdd, model)["crossover"]}
    if slew:
        run(folder, "slew", slew_deck(header, netlist, vdd, model))
        measured.update(slew_of(folder))
    return measured


# MODEL FIGURES

def model_loop(folder, header, netlist, vdd, model, level=0.5):
    name = f"loop_{level:g}"
    run(folder, name, loop_deck(header, netlist, vdd, level * vdd, name, model))
    return loop_figures(*loop_of(folder / f"{name}.raw", "v(pad)"))


def model_sweep(folder, header, netlist, vdd, model):
    run(folder, "sweep", sweep_deck(header, netlist, vdd, model))
    return sweep_of(folder, vdd)


def comparison(name, unit, scale, model, macro):
    return f"# {name}: model {model * scale:.4g} {unit}, macro {macro * scale:.4g} {unit}"


# AGREEMENT WHERE THE FIT NEVER READS
# The fit reads the bias block run, the loop at VDD/2, the profile run's AC responses, the large step
# between VDD/4 and 3 VDD/4 and the DC sweep's ends and its offsets at 0.17 and 0.83 of VDD. The model
# is compared with the macro elsewhere: pad minus in at 0.3 and 0.7 of VDD and at the handover's
# middle, the end-point gain error, the loop at 0.17 and 0.83 of VDD broken at the pairs' gates, the
# settle bench's step, and the distortion points.
OFFSET_POINTS = {"0p3": 0.3, "handover": None, "0p7": 0.7}   # of VDD; None is v_sw
LOOP_LEVELS = [0.17, 0.83]                                     # of VDD


def static_points(vdd, model):
    """The DC points of the agreement: the span's ends, then the three offset levels."""
    inner = [model["v_sw"] if share is None else share * vdd for share in OFFSET_POINTS.values()]
    return [injection.SPAN_END, vdd - injection.SPAN_END, *inner]


def points_of(path, points):
    """pad minus in at each asked point, in order, and the end-point gain error in %, of a points record."""
    vectors = read_vectors(path, ["v(in)", "v(pad)"])
    source, pad = np.real(vectors["v(in)"]), np.real(vectors["v(pad)"])
    if len(source) != len(points):
        raise BenchError(f"{path}: {len(source)} points instead of {len(points)}")
    wrong = np.abs(source - np.asarray(points)) > 1e-6
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise BenchError(f"{path}: point {index} has the input at {source[index]:.6g} V, not at {points[index]:.6g} V")
    gain_error = ((pad[1] - pad[0]) / (source[1] - source[0]) - 1) * 100
    offsets = dict(zip(OFFSET_POINTS, (float(value) for value in (pad - source)[2:])))
    return {"gain_error": float(gain_error), "offsets": offsets}


def static_agreement(macro, model):
    """Worst |model - macro| of pad minus in over the offset levels, in V, and of the gain error, in points of %."""
    if set(macro["offsets"]) != set(model["offsets"]):
        raise BenchError(f"offset levels differ: {sorted(set(macro['offsets']) ^ set(model['offsets']))}")
    offset = max(abs(model["offsets"][name] - macro["offsets"][name]) for name in macro["offsets"])
    return offset, abs(model["gain_error"] - macro["gain_error"])


def loop_agreement(macro, model):
    """Worst crossover error in % of the macro's and worst phase-margin error in deg over the levels."""
    if set(macro) != set(model):
        raise BenchError(f"loop levels differ: {sorted(set(macro) ^ set(model))}")
    crossover = max(abs(model[level]["crossover"] / macro[level]["crossover"] - 1) * 100 for level in macro)
    margin = max(abs(model[level]["margin"] - macro[level]["phase_margin"]) for level in macro)
    return crossover, margin


def settle_agreement(macro, model):
    """Worst |model - macro| over the two edges, in % of the macro's settling time on the same edge."""
    if set(macro) != {"rise", "fall"} or set(model) != {"rise", "fall"}:
        raise BenchError("a settling record lacks its rise or fall edge")
    return max(abs(model[edge] - macro[edge]) / macro[edge] * 100 for edge in ("rise", "fall"))


def edges_of(path):
    try:
        return settle_edges(path)[0]
    except RecordError as error:
        raise BenchError(f"{path.parent}/{error}") from None


def agreement(folder, header, netlist, vdd, model):
    """The agreement rows' figures, and each compared condition's model and macro figures."""
    points = static_points(vdd, model)
    run(folder / "points_transistors", "points", points_deck(header, netlist, points))
    run(folder / "points_model", "points", points_deck(header, netlist, points, model))
    static = {kind: points_of(folder / f"points_{kind}" / "points.raw", points) for kind in ("transistors", "model")}
    offset, gain_error = static_agreement(static["transistors"], static["model"])

    broken = injected_loops(folder / "loop_transistors", header, netlist, vdd, LOOP_LEVELS)
    own = {level: model_loop(folder / "loop_model", header, netlist, vdd, model, level) for level in LOOP_LEVELS}
    crossover, margin = loop_agreement(broken, own)

    run(folder / "settle_transistors", "settle", settle_deck(header, netlist))
    run(folder / "settle_model", "settle", settle_deck(header, netlist, model))
    steps = {kind: edges_of(folder / f"settle_{kind}" / "settle.raw") for kind in ("transistors", "model")}
    settling = settle_agreement(steps["transistors"], steps["model"])

    lines = [f"offset_agreement_mv = {offset * 1e3:.4g}", f"gain_error_agreement_pct = {gain_error:.4g}",
             f"loop_crossover_error_pct = {crossover:.4g}", f"loop_margin_error_deg = {margin:.4g}",
             f"settle_error_pct = {settling:.4g}"]
    for kind, word in (("model", "model"), ("transistors", "macro")):
        lines += [f"{word}_offset_{name}_mv = {value * 1e3:.4g}" for name, value in static[kind]["offsets"].items()]
        lines.append(f"{word}_gain_error_pct = {static[kind]['gain_error']:.4g}")
        lines += [f"{word}_settle_{edge}_us = {time * 1e6:.5g}" for edge, time in steps[kind].items()]
    for level in LOOP_LEVELS:
        label = f"{level:g}".replace(".", "p")
        lines += [f"model_crossover_{label}_mhz = {own[level]['crossover'] / 1e6:.5g}",
                  f"macro_crossover_{label}_mhz = {broken[level]['crossover'] / 1e6:.5g}",
                  f"model_phase_margin_{label}_deg = {own[level]['margin']:.4g}",
                  f"macro_phase_margin_{label}_deg = {broken[level]['phase_margin']:.4g}"]
    lines.append(f"# the handover's middle, v_sw, at {model['v_sw']:.4g} V")
    return lines


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing (make model)")
    return folder, header, netlist, vdd


def parameter_lines(model):
    return [f"# parameter {name} = {value:.6g}" for name, value in model.items()]


def fit_lines(macro):
    read = macro["profile"]
    return [f"# fit leaves {macro['residual']:.3g}%; the gm spline leaves {read['gm_left']:.3g} of gm at VDD/2, "
            f"the capacitance spline {read['capacitance_left'] * 1e15:.3g} fF, over {len(read['levels'])} levels",
            f"# macro's loop at VDD/2 by double injection: crossover {macro['loop']['crossover'] / 1e6:.4g} MHz, "
            f"phase margin {macro['loop']['phase_margin']:.4g} deg (fitted)"]


def wake(folder, header, netlist, vdd):
    model, macro = parameters(folder / "blocks", header, netlist, vdd)
    sweep = model_sweep(folder / "model", header, netlist, vdd, model)
    run(folder / "wake_transistors", "wake", wake_deck(header, netlist))
    run(folder / "wake_model", "wake", wake_deck(header, netlist, model))
    transistors, _ = wake_times(folder / "wake_transistors")
    behaviour, excursions = wake_times(folder / "wake_model")

    whole = wake_errors(transistors, behaviour)
    after = wake_errors(transistors, behaviour, model["t_ready"])
    worst, case = worst_max(whole)
    worst_after, case_after = worst_max(after)
    ends = {name: abs(sweep[name] - macro["sweep"][name]) for name in ("swing_low", "swing_high")}
    lines = [f"wake_error_pct = {worst:.4g}", f"wake_after_ready_error_pct = {worst_after:.4g}",
             f"model_wake_us = {max(behaviour.values()) * 1e6:.6g}",
             f"model_wake_excursion_v = {max(excursions.values()):.6g}",
             f"swing_end_error_mv = {max(ends.values()) * 1e3:.4g}",
             f"model_swing_low_v = {sweep['swing_low']:.6g}", f"model_swing_high_v = {sweep['swing_high']:.6g}",
             f"model_offset_low_mv = {sweep['offset_low'] * 1e3:.4g}",
             f"model_offset_high_mv = {sweep['offset_high'] * 1e3:.4g}"]
    lines += agreement(folder / "agreement", header, netlist, vdd, model)
    lines += [f"# worst agreement in {case}, after t_ready in {case_after}",
              f"# t_ready {model['t_ready'] * 1e6:.4g} us"]
    lines += [f"# {name}: macro {transistors[name] * 1e6:.4g} us, model {behaviour[name] * 1e6:.4g} us; "
              f"after t_ready macro {(transistors[name] - model['t_ready']) * 1e6:.4g} us, "
              f"model {(behaviour[name] - model['t_ready']) * 1e6:.4g} us, {after[name]:.3g}%"
              for name in transistors]
    lines += [comparison(name.replace("_", " ") + " (fitted)", "mV", 1e3, sweep[name], macro["sweep"][name])
              for name in ("swing_low", "swing_high", "offset_low", "offset_high")]
    return lines + fit_lines(macro) + parameter_lines(model)


def loop(folder, header, netlist, vdd):
    """The loop's parameters and fit alone, and the model's own loop: a short bench for the loop rows.

    fc is trimmed until the model's crossover at VDD/2 is the macro's, so that crossover is a
    parameter; nothing trims the model's own phase margin."""
    model, _ = output_parameters(folder / "blocks", header, netlist, vdd)
    fitted, middle = loop_parameters(folder / "blocks", header, netlist, vdd, model["rprot"])
    model.update(fitted)
    model, residual = fit(folder / "fit", header, netlist, vdd, model, {"crossover": middle["crossover"]})
    own = model_loop(folder / "model", header, netlist, vdd, model)
    return [f"model_phase_margin_deg = {own['margin']:.4g}",
            f"# parameter: crossover at VDD/2, model {own['crossover'] / 1e6:.4g} MHz, trimmed to the macro's "
            f"{middle['crossover'] / 1e6:.4g} MHz",
            f"# phase margin at VDD/2: model {own['margin']:.4g} deg, macro {middle['phase_margin']:.4g} deg "
            "(double injection); f2 is set from the macro's",
            f"# fit leaves {residual:.3g}%", *parameter_lines(model)]


# The distortion rows' points: (frequency, amplitude), and the model's thd row at the first
THD_POINTS = [(100e3, 1.0), (30e3, 1.0), (100e3, 0.4)]


def point_label(frequency, vpp):
    return f"{frequency / 1e3:g}khz_{vpp:g}vpp".replace(".", "p")


def thd_points(folder, header, netlist, vdd, points, model=None):
    """THD at each point, of the model or, without one, of the macro."""
    kind = "transistors" if model is None else "model"
    figures = {}
    for frequency, vpp in points:
        place = folder / f"{kind}_{frequency:g}_{vpp:g}"
        run(place, "thd", thd_deck(header, netlist, vdd, frequency, vpp, model))
        figures[(frequency, vpp)] = thd_of(place, frequency)
    return figures


def thd_agreement(macro, model):
    """Worst |model - macro| in dB over the points, and the point where it lies."""
    if set(macro) != set(model):
        raise BenchError(f"distortion points differ: {sorted(set(macro) ^ set(model))}")
    return worst_max({point: abs(model[point] - macro[point]) for point in macro})


def thd(folder, header, netlist, vdd):
    model, macro = parameters(folder / "blocks", header, netlist, vdd, bias=False)
    own = thd_points(folder, header, netlist, vdd, THD_POINTS, model)
    transistors = thd_points(folder, header, netlist, vdd, THD_POINTS)
    worst, (frequency, vpp) = thd_agreement(transistors, own)
    lines = [f"thd_dbc = {own[THD_POINTS[0]]:.4g}", f"thd_agreement_db = {worst:.3g}",
             f"# worst agreement at {frequency / 1e3:g} kHz, {vpp:g} Vpp"]
    for point in THD_POINTS:
        lines += [f"model_thd_{point_label(*point)}_dbc = {own[point]:.4g}",
                  f"macro_thd_{point_label(*point)}_dbc = {transistors[point]:.4g}"]
    return lines + fit_lines(macro) + parameter_lines(model)


# Model over frequency and amplitude, and the transistors at the distortion rows' points
FREQUENCIES = [10e3, 30e3, 100e3, 300e3, 1e6]
AMPLITUDES = [0.1, 0.4, 1.0, 1.4]


def distortion(folder, header, netlist, vdd):
    model, _ = parameters(folder / "blocks", header, netlist, vdd, bias=False)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    grid = [(frequency, vpp) for frequency in FREQUENCIES for vpp in AMPLITUDES]
    own = thd_points(folder, header, netlist, vdd, grid, model)
    transistors = thd_points(folder, header, netlist, vdd, THD_POINTS)
    rows = ["kind,frequency_hz,amplitude_vpp,thd_dbc,corner"]
    rows += [f"model,{frequency:g},{vpp:g},{value:.4g},{corner}" for (frequency, vpp), value in own.items()]
    rows += [f"transistor,{frequency:g},{vpp:g},{value:.4g},{corner}" for (frequency, vpp), value in transistors.items()]
    (folder / "distortion.csv").write_text("\n".join(rows) + "\n")
    lines = []
    for point in THD_POINTS:
        lines += [f"transistor_thd_{point_label(*point)}_dbc = {transistors[point]:.4g}",
                  f"model_thd_{point_label(*point)}_dbc = {own[point]:.4g}"]
    return lines


MODES = {"wake": wake, "loop": loop, "thd": thd, "distortion": distortion}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: python3 -m lysbuf_meas.model_bench {{{','.join(MODES)}}}", file=sys.stderr)
        return 2
    try:
        lines = MODES[arguments[0]](*environment())
    except (BenchError, MeasureError, RawError) as error:
        print(f"lysbuf_meas.model_bench: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
