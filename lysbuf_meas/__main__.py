import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, NotSettled, crossings, crossing, esd_figures, excursion,
                      distortion_dbc, first_entry, harmonic_amplitudes, input_kick, release_kick, settle_time,
                      worst_max, worst_min)
from .raw import RawError, read_raw, read_vectors

SETTLE_BAND = 1e-3     # V, 0.1% of the 1 V step
WAKE_BAND = 1e-3       # fraction of the final pad voltage
FOLLOW_MATCH = 10e-3   # V, pad against input where a settling window or a wake record ends
STARTUP_BAND = 1e-3    # fraction of the final value
EDGE_MARGIN = 1e-3     # fraction of the input step
THD_FREQUENCY = 100e3  # Hz, the distortion deck's sine
THD_SETTLE = 10e-6     # s, the first period is left to the start
THD_PERIODS = 2        # measured after it
THD_HIGHEST = 10       # harmonic order
# The measured periods must repeat within 50 uV, 20 dB under the harmonics at -60 dBc.
# Interpolating between ngspice's 25 ns steps accounts for up to 15 uV of it.
THD_REPEAT = 50e-6     # V


class BenchError(Exception):
    pass


class NeverReleased(MeasureError):
    pass


def microseconds(seconds):
    return f"{seconds * 1e6:.6g}"


# BENCHES

def edge_start(time, source, start, middle, previous):
    # End the window where the input leaves its level, not at its 50% point, because
    # by then the pad has already moved (0.6 mV for a 1 ns edge and a 200 ns pad).
    # The level is the median over the window, because the pin kicks back through
    # its source resistance while the pad slews and its peak is no level.
    stop = np.searchsorted(time, middle) + 1
    window = (time >= start) & (time <= middle)
    level = float(np.median(source[window]))
    margin = EDGE_MARGIN * (source.max() - source.min())
    if previous == "rise":
        return crossing(time[:stop], source[:stop], level - margin, "falling", which="last")
    return crossing(time[:stop], source[:stop], level + margin, "rising", which="last")


# A pad that does not follow the input is a failing part, as in wake_figures: the edge's
# settling time is its whole window, however flat the pad lies.
def settle_edges(path):
    """The worst settling time of each edge direction in a settle deck's record, in s, and notes."""
    vectors = read_vectors(path, ["time", "v(in)", "v(pad)"])
    time, source, pad = vectors["time"], vectors["v(in)"], vectors["v(pad)"]
    level = (source.min() + source.max()) / 2

    edges = [(float(t), "rise") for t in crossings(time, source, level, "rising")]
    edges += [(float(t), "fall") for t in crossings(time, source, level, "falling")]
    edges.sort()
    for direction in ("rise", "fall"):
        if not any(edge == direction for _, edge in edges):
            raise BenchError(f"{path.name}: input has no {direction} edge through {level:g} V")

    results, notes = {"rise": [], "fall": []}, []
    for index, (start, direction) in enumerate(edges):
        end = float(time[-1])
        try:
            if index + 1 < len(edges):
                end = edge_start(time, source, start, edges[index + 1][0], direction)
            settled = settle_time(time, pad, start, SETTLE_BAND, end=end)
            mismatch = float(np.interp(end, time, pad) - np.interp(end, time, source))
            if abs(mismatch) > FOLLOW_MATCH:
                settled = end - start
                notes.append(f"{direction} edge at {microseconds(start)} us did not settle within "
                             f"{microseconds(settled)} us: pad ends {mismatch * 1e3:+.3g} mV from the input")
            results[direction].append(settled)
        except MeasureError as error:
            raise BenchError(f"{path.name}: {direction} edge at {start * 1e6:.6g} us: {error}") from None
    return {direction: max(times) for direction, times in results.items()}, notes


def settle(folder):
    edges, notes = settle_edges(folder / "settle.raw")
    rise, fall = edges["rise"], edges["fall"]
    return [f"settle_us = {microseconds(max(rise, fall))}",
            f"settle_rise_us = {microseconds(rise)}",
            f"settle_fall_us = {microseconds(fall)}"] + [f"# {note}" for note in notes]


WAKE_VECTORS = ["time", "v(en)", "v(in)", "v(pad)"]


def wake_case(path):
    return wake_figures(read_vectors(path, WAKE_VECTORS))


# the last rise of en through half its swing, where every wake figure starts
def enable_start(time, enable):
    return crossing(time, enable, float(enable.max()) / 2, "rising", which="last")


# A buffer that does not wake is a failing part, not a failed measurement. Its wake-up
# time is at least the rest of the record, which runs well past the limit.
def wake_figures(vectors):
    time, enable, pad = vectors["time"], vectors["v(en)"], vectors["v(pad)"]
    start = enable_start(time, enable)
    jump = excursion(time, pad, start)
    final = float(pad[-1])
    mismatch = final - float(vectors["v(in)"][-1])
    if abs(mismatch) > FOLLOW_MATCH:
        return float(time[-1]) - start, jump, f"pad ends {mismatch * 1e3:+.3g} mV from the input"
    try:
        return settle_time(time, pad, start, WAKE_BAND * abs(final)), jump, None
    except NotSettled:
        return float(time[-1]) - start, jump, "pad still moving at the end of the record"


# The bias holds enb high until its reference runs, and enb's fall releases the output stage.
# The Verilog-A model has no enb, so the model bench times its wake-up with wake_case alone.
def release_time(time, enable, release):
    half = float(enable.max()) / 2
    start = enable_start(time, enable)
    falls = crossings(time, release, half, "falling")
    falls = falls[falls > start]
    if falls.size == 0:
        raise NeverReleased(f"enb never falls through {half:g} V after en rises at {microseconds(start)} us, "
                           "so the output stage is never released")
    return float(falls[-1])


# The pin's departure from its source after the last enable edge, from the bias start on.
def input_case(vectors):
    time = vectors["time"]
    return input_kick(time, vectors["v(in)"], vectors["v(vins)"], enable_start(time, vectors["v(en)"]))


# A case whose enb never falls has no kick to measure. Its wake figures still stand, so a buffer
# whose bias never starts fails the wake row on its time, and the kick row gets no figure.
def kick_case(vectors):
    time = vectors["time"]
    try:
        release = release_time(time, vectors["v(en)"], vectors["v(xdut.enb)"])
    except NeverReleased as error:
        return None, str(error)
    return release_kick(time, vectors["v(pad)"], release), None


def wake(folder):
    paths = sorted(folder.glob("wake_*.raw"))
    if not paths:
        raise BenchError(f"{folder}: no wake_*.raw files")

    times, jumps, kicks, inputs, reasons, unreleased = {}, {}, {}, {}, {}, {}
    for path in paths:
        try:
            vectors = read_vectors(path, WAKE_VECTORS + ["v(vins)", "v(xdut.enb)"])
            times[path.stem], jumps[path.stem], reasons[path.stem] = wake_figures(vectors)
            kick, unreleased[path.stem] = kick_case(vectors)
            inputs[path.stem] = input_case(vectors)
        except MeasureError as error:
            raise BenchError(f"{path.name}: {error}") from None
        if kick is not None:
            kicks[path.stem] = kick

    value, case = worst_max(times)
    jump, jump_case = worst_max(jumps)
    input_worst, input_name = worst_max({name: abs(kick) for name, kick in inputs.items()})
    lines = [f"wake_us = {microseconds(value)}", f"wake_excursion_v = {jump:.6g}",
             f"wake_input_kick_mv = {input_worst * 1e3:.6g}",
             f"# largest input kick in {input_name}, {inputs[input_name] * 1e3:+.4g} mV"]
    stuck = [name for name in times if unreleased[name]]
    if stuck:
        lines.append(f"# release_kick_mv not measured: enb never fell in {', '.join(stuck)}")
    else:
        kick, kick_name = worst_max(kicks)
        lines += [f"release_kick_mv = {kick * 1e3:.6g}", f"# largest release kick in {kick_name}"]
    lines += [f"# worst wake case {case}", f"# largest excursion in {jump_case}"]
    for name in times:
        kick_text = unreleased[name] or f"release kick {kicks[name] * 1e3:.4g} mV"
        if reasons[name]:
            lines.append(f"# {name} did not wake within {microseconds(times[name])} us: {reasons[name]}, {kick_text}, "
                         f"input kick {inputs[name] * 1e3:+.4g} mV")
        else:
            lines.append(f"# {name} {microseconds(times[name])} us, excursion {jumps[name] * 1e3:.4g} mV, {kick_text}, "
                         f"input kick {inputs[name] * 1e3:+.4g} mV")
    return lines


def startup(folder):
    vectors = read_vectors(folder / "startup.raw", ["time", "v(vdd)", "v(in)", "v(pad)"])
    time, supply, pad = vectors["time"], vectors["v(vdd)"], vectors["v(pad)"]
    try:
        supply_final = float(supply[-1])
        ramp_end = first_entry(time, supply, supply_final, STARTUP_BAND * abs(supply_final))
        start = settle_time(time, pad, ramp_end, STARTUP_BAND * abs(float(pad[-1])))
    except MeasureError as error:
        raise BenchError(f"startup.raw: {error}") from None

    error_mv = abs(float(pad[-1]) - float(vectors["v(in)"][-1])) * 1e3
    return [f"start_us = {microseconds(start)}",
            f"error_mv = {error_mv:.6g}"]


def esd(folder):
    figures = {}
    for case in ("esd_on", "esd_off"):
        vectors = read_vectors(folder / f"{case}.raw", ["time", "v(vdd)", "v(pad)", "v(xdut.drv)", "v(xdut.sns)"])
        try:
            figures[case] = esd_figures(float(vectors["v(vdd)"][0]), vectors["v(pad)"],
                                        vectors["v(xdut.drv)"], vectors["v(xdut.sns)"])
        except MeasureError as error:
            raise BenchError(f"{case}.raw: {error}") from None

    pad_rise, pad_case = worst_min({case: figures[case]["pad_rise"] for case in figures})
    drain, drain_case = worst_max({case: figures[case]["drain_ratio"] for case in figures})
    sense, sense_case = worst_max({case: figures[case]["sense_ratio"] for case in figures})
    return [f"pad_rise_v = {pad_rise:.6g}",
            f"drain_ratio = {drain:.6g}",
            f"sense_ratio = {sense:.6g}",
            f"pad_rise_on_v = {figures['esd_on']['pad_rise']:.6g}",
            f"pad_rise_off_v = {figures['esd_off']['pad_rise']:.6g}",
            f"# worst cases: pad_rise_v {pad_case}, drain_ratio {drain_case}, sense_ratio {sense_case}"]


# Levels of the headroom deck's input steps, and the times at which each has settled
HEADROOM_POINTS = {"low": 29.5e-6, "mid": 59.5e-6, "high": 89.5e-6}
# A device below this current is off (the idle pair at either end) and has no margin to keep
HEADROOM_ON = 0.5e-6
# The output devices run out of drain voltage at the span's ends by design: the swing leaves them 0.12 V
OUTPUT_DEVICES = ("xmpo.out", "xmno.out")


def headroom(folder):
    plot = read_raw(folder / "headroom.raw")[-1]
    # ngspice writes device parameters as v(@m...[vds]) and i(@m...[id])
    vectors = {name[2:-1] if name[:2] in ("v(", "i(") else name: values
               for name, values in plot.vectors.items()}
    time = vectors.get("time")
    devices = sorted(name[:-len("[vds]")] for name in vectors if name.endswith("[vds]"))
    if time is None or not devices:
        raise BenchError("headroom.raw: no time vector or no device operating points")

    rows, lines = [], []
    for level, when in HEADROOM_POINTS.items():
        if when > time[-1]:
            raise BenchError(f"headroom.raw: record ends before {microseconds(when)} us")
        margins = {}
        for device in devices:
            values = [float(np.interp(when, time, vectors[f"{device}[{key}]"]))
                      for key in ("vds", "vdsat", "id")]
            vds, vdsat, current = (abs(value) for value in values)
            name = device.split(".")[3] + "." + device.split(".")[2][1:]
            rows.append(f"{level},{name},{vds:.4f},{vdsat:.4f},{current:.4g}")
            if name in OUTPUT_DEVICES:
                lines.append(f"# {name} at {level}: vds {vds * 1e3:.4g} mV, vdsat {vdsat * 1e3:.4g} mV")
            elif current >= HEADROOM_ON:
                margins[name] = vds - vdsat
        margin, worst = worst_min(margins)
        lines.append(f"margin_{level}_mv = {margin * 1e3:.4g}")
        lines.append(f"# worst at {level}: {worst}")

    (folder / "headroom.csv").write_text("level,device,vds,vdsat,id\n" + "\n".join(rows) + "\n")
    return lines


# the distortion deck's two runs: the pin driven directly, and through 10 kOhm
THD_RECORDS = {"direct": "thd_direct.raw", "source": "thd_source.raw"}
THD_NAMES = ["thd", "error_thd", "pin_thd", "h2", "h3", "h4"]


def thd_record(path):
    """Figures of one distortion run, and the comment lines that place them."""
    vectors = read_vectors(path, ["time", "v(pad)", "v(in)"])
    time, pad, source = vectors["time"], vectors["v(pad)"], vectors["v(in)"]
    period = 1 / THD_FREQUENCY
    end = float(time[-1])
    start = end - THD_PERIODS * period
    # ngspice ends the record a rounding error short of the stop time
    if start < THD_SETTLE - 1e-12:
        raise BenchError(f"{path.name}: record ends at {microseconds(end)} us, before {THD_PERIODS} periods "
                         f"after the first {microseconds(THD_SETTLE)} us")

    later = time[time >= start + period]
    change = float(np.max(np.abs(np.interp(later, time, pad) - np.interp(later - period, time, pad))))
    if change > THD_REPEAT:
        raise BenchError(f"{path.name}: not settled, the pad moves {change * 1e3:.3g} mV from one period to the next")

    # The error is taken at the pin, behind the source resistance, so the distortion that the
    # pin's own current puts on v(in) stays out of it and shows in the pin's own figure.
    try:
        lines = harmonic_amplitudes(time, pad, THD_FREQUENCY, THD_PERIODS, THD_HIGHEST)
        error_lines = harmonic_amplitudes(time, pad - source, THD_FREQUENCY, THD_PERIODS, THD_HIGHEST)
        pin_lines = harmonic_amplitudes(time, source, THD_FREQUENCY, THD_PERIODS, THD_HIGHEST)
        figures = {"thd": distortion_dbc(lines[2:], lines[1]),
                   "error_thd": distortion_dbc(error_lines[2:], lines[1]),
                   "pin_thd": distortion_dbc(pin_lines[2:], lines[1])}
        figures.update({f"h{order}": distortion_dbc(lines[order:order + 1], lines[1]) for order in (2, 3, 4)})
    except MeasureError as error:
        raise BenchError(f"{path.name}: {error}") from None
    notes = [f"harmonics 2 to {THD_HIGHEST} from {microseconds(start)} to {microseconds(end)} us",
             f"pad mean {lines[0]:.4g} V, fundamental {lines[1] * 2:.4g} Vpp"]
    return figures, notes


def thd(folder):
    results = {case: thd_record(folder / name) for case, name in THD_RECORDS.items()}
    worst, case = worst_max({case: figures["thd"] for case, (figures, _) in results.items()})
    lines = [f"thd_dbc = {worst:.4g}"]
    for name in THD_NAMES:
        lines += [f"{name}_{case}_dbc = {figures[name]:.4g}" for case, (figures, _) in results.items()]
    lines.append(f"# worst: {case}")
    for case, (_, notes) in results.items():
        lines += [f"# {case}: {note}" for note in notes]
    return lines


BENCHES = {"settle": settle, "wake": wake, "startup": startup, "esd": esd, "headroom": headroom, "thd": thd}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m lysbuf_meas {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"lysbuf_meas {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        lines = BENCHES[bench](Path(folder))
    except (RawError, MeasureError, BenchError) as error:
        print(f"lysbuf_meas {bench}: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
