import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .__main__ import wake_case
from .measure import MeasureError, thd_dbc, worst_max
from .model import crossover_profile, end_offsets, loop_figures, ready_delay, series_resistance, slew_rate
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
    drive = "v(xdut.drv)" if model is None else "v(pad)"
    sources = "vin in 0 0\nren vdd en 1k"
    return deck("input sweep", sources, f"dc vin 0 {vdd} 0.05\nwrite sweep.raw v(in) v(pad) {drive}",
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
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{folder / name}.sp: ngspice failed ({errors[0] if errors else result.returncode}), "
                         f"see {name}.log")


def loop_of(path, sense):
    vectors = read_vectors(path, ["frequency", "v(in)", sense])
    source, probe = vectors["v(in)"], vectors[sense]
    return np.real(vectors["frequency"]), probe / (source - probe)


def wake_times(folder):
    times, excursions = {}, {}
    for path in sorted(folder.glob("wake_*.raw")):
        try:
            times[path.stem], excursions[path.stem], reason = wake_case(path)
        except MeasureError as error:
            raise BenchError(f"{path}: {error}") from None
        if reason:
            raise BenchError(f"{path}: did not wake ({reason})")
    if len(times) != 10:
        raise BenchError(f"{folder}: {len(times)} wake cases instead of 10")
    return times, excursions


# PARAMETERS
# Every parameter comes from a block run of the extracted macro at this corner, never from the
# wake-up waveform that the model is compared with.

def parameters(folder, header, netlist, vdd):
    run(folder, "ready", ready_deck(header, netlist, vdd))
    vectors = read_vectors(folder / "ready.raw", ["time", "v(en)", "v(xdut.enb)"])
    model = {"t_ready": ready_delay(vectors["time"], vectors["v(en)"], vectors["v(xdut.enb)"])}

    run(folder, "sweep", sweep_deck(header, netlist, vdd))
    vectors = read_vectors(folder / "sweep.raw", ["v(in)", "v(pad)", "v(xdut.drv)"])
    source, pad = vectors["v(in)"], vectors["v(pad)"]
    model.update(end_offsets(source, pad - source, vdd))
    model["h_lo"] = float(pad[0])
    model["h_hi"] = vdd - float(pad[-1])
    model["rprot"] = series_resistance(vectors["v(xdut.drv)"], pad, vdd / 2, LOAD)

    # The model draws Rprot and the bench's 20 pF itself, so their pole's phase at the crossover
    # is taken out of the phase margin before the second pole is fitted.
    run(folder, "loop", loop_deck(header, netlist, vdd, vdd / 2, "loop"))
    middle = loop_figures(*loop_of(folder / "loop.raw", "v(xdut.sns)"))
    pad_pole = 1 / (2 * math.pi * model["rprot"] * LOAD_CAPACITANCE)
    rest = 90 - middle["margin"] - math.degrees(math.atan(middle["crossover"] / pad_pole))
    if rest <= 0:
        raise BenchError(f"phase margin {middle['margin']:.1f} deg leaves no second pole beside the pad pole")
    model.update(a0=middle["dc_gain"], fc=middle["crossover"],
                 f2=middle["crossover"] / math.tan(math.radians(rest)))

    # The crossover follows the input level through the pairs' handover, and its swing over a
    # sine sets the distortion at 100 kHz.
    crossovers = []
    for index, level in enumerate(PROFILE_LEVELS):
        run(folder, f"level{index}", loop_deck(header, netlist, vdd, level * vdd, f"level{index}"))
        crossovers.append(loop_figures(*loop_of(folder / f"level{index}.raw", "v(xdut.sns)"))["crossover"])
    model.update(crossover_profile([level * vdd for level in PROFILE_LEVELS], crossovers, middle["crossover"]))

    run(folder, "slew", slew_deck(header, netlist, vdd))
    model["sr"] = slew_of(folder)
    return fit(folder / "fit", header, netlist, vdd, model, middle["crossover"], model["sr"])


def slew_of(folder):
    vectors = read_vectors(folder / "slew.raw", ["time", "v(pad)"])
    return min(slew_rate(vectors["time"], vectors["v(pad)"], 4e-6, 8e-6),
               slew_rate(vectors["time"], vectors["v(pad)"], 8e-6, 12e-6))


# The model's own Rprot, load divider and pad pole pull its crossover and slope a little below the
# fitted values, so both are scaled until the model measures as the macro does.
FIT_ROUNDS = 3


def fit(folder, header, netlist, vdd, model, crossover, slew):
    for _ in range(FIT_ROUNDS):
        run(folder, "loop", loop_deck(header, netlist, vdd, vdd / 2, "loop", model))
        model["fc"] *= crossover / loop_figures(*loop_of(folder / "loop.raw", "v(pad)"))["crossover"]
        run(folder, "slew", slew_deck(header, netlist, vdd, model))
        model["sr"] *= slew / slew_of(folder)
    return model


# MODEL FIGURES

def model_figures(folder, header, netlist, vdd, model):
    run(folder, "loop", loop_deck(header, netlist, vdd, vdd / 2, "loop", model))
    loop = loop_figures(*loop_of(folder / "loop.raw", "v(pad)"))
    run(folder, "slew", slew_deck(header, netlist, vdd, model))
    slew = slew_of(folder)
    run(folder, "sweep", sweep_deck(header, netlist, vdd, model))
    vectors = read_vectors(folder / "sweep.raw", ["v(in)", "v(pad)"])
    middle = int(np.argmin(np.abs(vectors["v(in)"] - vdd / 2)))
    offset = float(vectors["v(pad)"][middle] - vectors["v(in)"][middle])
    return {"model_crossover_mhz": loop["crossover"] / 1e6, "model_phase_margin_deg": loop["margin"],
            "model_slew_v_per_us": slew / 1e6, "model_offset_mv": offset * 1e3}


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


def wake(folder, header, netlist, vdd):
    model = parameters(folder / "blocks", header, netlist, vdd)
    figures = model_figures(folder / "model", header, netlist, vdd, model)
    run(folder / "wake_transistors", "wake", wake_deck(header, netlist))
    run(folder / "wake_model", "wake", wake_deck(header, netlist, model))
    transistors, _ = wake_times(folder / "wake_transistors")
    behaviour, excursions = wake_times(folder / "wake_model")

    errors = {case: abs(behaviour[case] - transistors[case]) / transistors[case] * 100 for case in transistors}
    worst, case = worst_max(errors)
    lines = [f"wake_error_pct = {worst:.4g}", *(f"{name} = {value:.6g}" for name, value in figures.items()),
             f"model_wake_us = {max(behaviour.values()) * 1e6:.6g}",
             f"model_wake_excursion_v = {max(excursions.values()):.6g}",
             f"# worst agreement in {case}"]
    lines += [f"# {name}: transistors {transistors[name] * 1e6:.4g} us, model {behaviour[name] * 1e6:.4g} us"
              for name in transistors]
    return lines + [f"# parameter {name} = {value:.6g}" for name, value in model.items()]


def thd(folder, header, netlist, vdd):
    model = parameters(folder / "blocks", header, netlist, vdd)
    run(folder / "model", "thd", thd_deck(header, netlist, vdd, 100e3, 1.0, model))
    return [f"thd_dbc = {thd_of(folder / 'model', 100e3):.4g}",
            *(f"# parameter {name} = {value:.6g}" for name, value in model.items())]


# Model over frequency and amplitude, and the transistors at 100 kHz and 1 Vpp
FREQUENCIES = [10e3, 30e3, 100e3, 300e3, 1e6]
AMPLITUDES = [0.1, 0.4, 1.0, 1.4]


def distortion(folder, header, netlist, vdd):
    model = parameters(folder / "blocks", header, netlist, vdd)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    rows = ["kind,frequency_hz,amplitude_vpp,thd_dbc,corner"]
    for frequency in FREQUENCIES:
        for vpp in AMPLITUDES:
            place = folder / f"model_{frequency:g}_{vpp:g}"
            run(place, "thd", thd_deck(header, netlist, vdd, frequency, vpp, model))
            rows.append(f"model,{frequency:g},{vpp:g},{thd_of(place, frequency):.4g},{corner}")
    run(folder / "transistors", "thd", thd_deck(header, netlist, vdd, 100e3, 1.0))
    transistor = thd_of(folder / "transistors", 100e3)
    rows.append(f"transistor,100000,1,{transistor:.4g},{corner}")
    (folder / "distortion.csv").write_text("\n".join(rows) + "\n")
    point = next(row for row in rows if row.startswith("model,100000,1,"))
    return [f"transistor_thd_dbc = {transistor:.4g}", f"model_thd_dbc = {float(point.split(',')[3]):.4g}"]


MODES = {"wake": wake, "thd": thd, "distortion": distortion}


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
