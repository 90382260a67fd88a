import math
import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .__main__ import wake_case
from .measure import MeasureError, thd_dbc, worst_max
from .model import handover_profile, loop_figures, ready_delay, series_resistance, slew_rate
from .raw import RawError, read_vectors

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "lysbuf.osdi"
WAKE = ROOT / "bench" / "wake.sp"
LOAD = 10e3        # Ohm, to VDD/2 in every bench
LOAD_CAPACITANCE = 20e-12
PROFILE_LEVELS = [0.15 + 0.7 * index / 16 for index in range(17)]   # of VDD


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


def wake_deck(header, netlist, model=None):
    text = WAKE.read_text()
    for line in (".include $ROOT/circuit/lysbuf.sp", "xdut in en pad vdd 0 lysbuf", ".control\n"):
        if line not in text:
            raise BenchError(f"{WAKE}: no line '{line.strip()}' to take the device under test from")
    text = text.replace(".include $ROOT/circuit/lysbuf.sp", f".include {header}" if model is not None
                        else f".include {header}\n.include {netlist}")
    text = text.replace("xdut in en pad vdd 0 lysbuf", device(model))
    if model is not None:
        # The model has no enb, and ngspice refuses a write that names a missing vector.
        text = text.replace(" v(xdut.enb)", "")
        if "xdut." in text:
            raise BenchError(f"{WAKE}: the model's deck still probes a net of the macro")
        text = text.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    return text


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
    source, probe = vectors["v(in)"], vectors[sense]
    return np.real(vectors["frequency"]), probe / (source - probe)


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


def loop_parameters(folder, header, netlist, vdd, rprot):
    """a0, fc and f2 from the loop at VDD/2; the macro's loop figures beside."""
    run(folder, "loop", loop_deck(header, netlist, vdd, vdd / 2, "loop"))
    frequency, loop = loop_of(folder / "loop.raw", "v(xdut.sns)")
    middle = loop_figures(frequency, loop)

    # The model draws Rprot and the bench's 20 pF itself, so their pole's phase at the crossover
    # is taken out of the phase margin before the second pole is fitted.
    pad_pole = 1 / (2 * math.pi * rprot * LOAD_CAPACITANCE)
    rest = 90 - middle["margin"] - math.degrees(math.atan(middle["crossover"] / pad_pole))
    if rest <= 0:
        raise BenchError(f"phase margin {middle['margin']:.1f} deg leaves no second pole beside the pad pole")
    model = {"a0": middle["dc_gain"] * (LOAD + rprot) / LOAD, "fc": middle["crossover"],
             "f2": middle["crossover"] / math.tan(math.radians(rest))}
    return model, middle


def gain_at(level, model):
    x = (level - model["v_sw"]) / model["w_sw"]
    share = 0.5 * (1 + math.tanh(x))
    return model["g_lo"] * (1 - share) + model["g_hi"] * share + model["g_bump"] / math.cosh(x) ** 2


def profile_parameters(folder, header, netlist, vdd, crossover):
    """The pairs' gm over the input level, read as the loop gain a decade below the crossover.

    The crossover itself also moves with the poles near it, so it swings wider than the gm that
    sets the follower's error at 100 kHz."""
    probe = math.log10(crossover / 10)
    gains = []
    for index, level in enumerate(PROFILE_LEVELS):
        run(folder, f"level{index}", loop_deck(header, netlist, vdd, level * vdd, f"level{index}"))
        frequency, loop = loop_of(folder / f"level{index}.raw", "v(xdut.sns)")
        gains.append(float(np.interp(probe, np.log10(frequency), np.abs(loop))))
    frequency, loop = loop_of(folder / "loop.raw", "v(xdut.sns)")
    reference = float(np.interp(probe, np.log10(frequency), np.abs(loop)))
    return handover_profile([level * vdd for level in PROFILE_LEVELS], gains, reference)


def input_offsets(model, sweep, vdd):
    """Offsets that put the model's pad minus in on the macro's at 0.17 and 0.83 of VDD.

    pad - in of the sweep already holds the finite-gain error, which the model's a0 adds again,
    so that error is taken out first."""
    loop_gain = model["a0"] * LOAD / (LOAD + model["rprot"])
    return {"vos_p": sweep["offset_low"]
            + (sweep["pad_low"] - vdd / 2) / (loop_gain * gain_at(0.17 * vdd, model)),
            "vos_n": sweep["offset_high"]
            + (sweep["pad_high"] - vdd / 2) / (loop_gain * gain_at(0.83 * vdd, model))}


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
    model.update(profile_parameters(folder, header, netlist, vdd, middle["crossover"]))
    model.update(input_offsets(model, sweep, vdd))
    run(folder, "slew", slew_deck(header, netlist, vdd))
    slew = slew_of(folder)
    model.update(slew)
    model, residual = fit(folder / "fit", header, netlist, vdd, model, {"crossover": middle["crossover"], **slew})
    return model, {"sweep": sweep, "loop": middle, "slew": slew, "residual": residual}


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

def model_loop(folder, header, netlist, vdd, model):
    run(folder, "loop", loop_deck(header, netlist, vdd, vdd / 2, "loop", model))
    return loop_figures(*loop_of(folder / "loop.raw", "v(pad)"))


def model_sweep(folder, header, netlist, vdd, model):
    run(folder, "sweep", sweep_deck(header, netlist, vdd, model))
    return sweep_of(folder, vdd)


def comparison(name, unit, scale, model, macro):
    return f"# {name}: model {model * scale:.4g} {unit}, macro {macro * scale:.4g} {unit}"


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
             f"model_offset_high_mv = {sweep['offset_high'] * 1e3:.4g}",
             f"# worst agreement in {case}, after t_ready in {case_after}",
             f"# t_ready {model['t_ready'] * 1e6:.4g} us"]
    lines += [f"# {name}: macro {transistors[name] * 1e6:.4g} us, model {behaviour[name] * 1e6:.4g} us; "
              f"after t_ready macro {(transistors[name] - model['t_ready']) * 1e6:.4g} us, "
              f"model {(behaviour[name] - model['t_ready']) * 1e6:.4g} us, {after[name]:.3g}%"
              for name in transistors]
    lines += [comparison(name.replace("_", " "), "mV", 1e3, sweep[name], macro["sweep"][name])
              for name in ("swing_low", "swing_high", "offset_low", "offset_high")]
    lines.append(f"# fit leaves {macro['residual']:.3g}%")
    return lines + parameter_lines(model)


def loop(folder, header, netlist, vdd):
    """The loop's parameters and fit alone, and the model's own loop: a short bench for the loop rows."""
    model, _ = output_parameters(folder / "blocks", header, netlist, vdd)
    fitted, middle = loop_parameters(folder / "blocks", header, netlist, vdd, model["rprot"])
    model.update(fitted)
    model, residual = fit(folder / "fit", header, netlist, vdd, model, {"crossover": middle["crossover"]})
    own = model_loop(folder / "model", header, netlist, vdd, model)
    return [f"model_crossover_mhz = {own['crossover'] / 1e6:.6g}", f"model_phase_margin_deg = {own['margin']:.4g}",
            f"phase_margin_error_deg = {abs(own['margin'] - middle['margin']):.4g}",
            comparison("crossover", "MHz", 1e-6, own["crossover"], middle["crossover"]),
            f"# phase margin: model {own['margin']:.4g} deg, macro {middle['margin']:.4g} deg",
            f"# fit leaves {residual:.3g}%", *parameter_lines(model)]


def thd(folder, header, netlist, vdd):
    model, _ = parameters(folder / "blocks", header, netlist, vdd, bias=False)
    run(folder / "model", "thd", thd_deck(header, netlist, vdd, 100e3, 1.0, model))
    return [f"thd_dbc = {thd_of(folder / 'model', 100e3):.4g}", *parameter_lines(model)]


# Model over frequency and amplitude, and the transistors at three of its points
FREQUENCIES = [10e3, 30e3, 100e3, 300e3, 1e6]
AMPLITUDES = [0.1, 0.4, 1.0, 1.4]
TRANSISTOR_POINTS = [(100e3, 1.0), (30e3, 1.0), (100e3, 0.4)]


def distortion(folder, header, netlist, vdd):
    model, _ = parameters(folder / "blocks", header, netlist, vdd, bias=False)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    rows = ["kind,frequency_hz,amplitude_vpp,thd_dbc,corner"]
    for frequency in FREQUENCIES:
        for vpp in AMPLITUDES:
            place = folder / f"model_{frequency:g}_{vpp:g}"
            run(place, "thd", thd_deck(header, netlist, vdd, frequency, vpp, model))
            rows.append(f"model,{frequency:g},{vpp:g},{thd_of(place, frequency):.4g},{corner}")
    lines = []
    for frequency, vpp in TRANSISTOR_POINTS:
        place = folder / f"transistors_{frequency:g}_{vpp:g}"
        run(place, "thd", thd_deck(header, netlist, vdd, frequency, vpp))
        value = thd_of(place, frequency)
        rows.append(f"transistor,{frequency:g},{vpp:g},{value:.4g},{corner}")
        point = next(row for row in rows if row.startswith(f"model,{frequency:g},{vpp:g},"))
        label = f"{frequency / 1e3:g}khz_{vpp:g}vpp".replace(".", "p")
        lines += [f"transistor_thd_{label}_dbc = {value:.4g}",
                  f"model_thd_{label}_dbc = {float(point.split(',')[3]):.4g}"]
    (folder / "distortion.csv").write_text("\n".join(rows) + "\n")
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
