import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import lysbuf_meas
from test_raw import write_raw

ROOT = Path(lysbuf_meas.__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
TRAN = "Transient Analysis"


def bench(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "lysbuf_meas", name], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(run):
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


def failure(run, message):
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


# SETTLE

def step_record(edges, stop=30e-6, low=VDD / 2 - 0.5, high=VDD / 2 + 0.5):
    time = np.arange(0, stop + 0.5e-9, 1e-9)
    source = np.full_like(time, low)
    pad = np.full_like(time, low)
    level = low
    for at, tau in edges:
        target = high if level == low else low
        ramp = np.clip((time - at) / 2e-9, 0, 1)
        source = np.where(time >= at, level + (target - level) * ramp, source)
        middle = at + 1e-9
        begin = np.interp(middle, time, pad)
        pad = np.where(time >= middle, target + (begin - target) * np.exp(-(time - middle) / tau), pad)
        level = target
    return {"time": time, "v(in)": source, "v(pad)": pad}


def test_settle_edges(tmp_path):
    write_raw(tmp_path / "settle.raw", [(TRAN, step_record([(1e-6, 0.1e-6), (11e-6, 0.25e-6)]))])
    result = figures(bench("settle", tmp_path))
    assert result["settle_rise_us"] == pytest.approx(0.1 * np.log(1000), rel=1e-2)
    assert result["settle_fall_us"] == pytest.approx(0.25 * np.log(1000), rel=1e-2)
    assert result["settle_us"] == pytest.approx(0.25 * np.log(1000), rel=1e-2)


def test_settle_input_kickback(tmp_path):
    # The pin is fed through 10 kOhm and overshoots by 9 mV while the pad slews,
    # so its peak is no level to time the next edge from.
    record = step_record([(1e-6, 0.1e-6), (11e-6, 0.25e-6)])
    time = record["time"]
    for at, sign in ((1e-6, 1), (11e-6, -1)):
        later = np.clip(time - at, 0, None)
        record["v(in)"] = record["v(in)"] + sign * 9e-3 * (later > 0) * np.exp(-later / 10e-9)
    write_raw(tmp_path / "settle.raw", [(TRAN, record)])
    result = figures(bench("settle", tmp_path))
    assert result["settle_rise_us"] == pytest.approx(0.1 * np.log(1000), rel=1e-2)
    assert result["settle_fall_us"] == pytest.approx(0.25 * np.log(1000), rel=1e-2)


def test_settle_worst_of_several_edges(tmp_path):
    edges = [(1e-6, 0.1e-6), (8e-6, 0.15e-6), (15e-6, 0.3e-6), (22e-6, 0.05e-6)]
    write_raw(tmp_path / "settle.raw", [(TRAN, step_record(edges))], binary=False)
    result = figures(bench("settle", tmp_path))
    assert result["settle_rise_us"] == pytest.approx(0.3 * np.log(1000), rel=1e-2)
    assert result["settle_fall_us"] == pytest.approx(0.15 * np.log(1000), rel=1e-2)
    assert result["settle_us"] == pytest.approx(0.3 * np.log(1000), rel=1e-2)


def test_settle_ngspice_rc(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", str(CASES / "settle_rc.cir")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    result = figures(bench("settle", tmp_path))
    assert result["settle_rise_us"] == pytest.approx(0.2 * np.log(1000), rel=2e-3)
    assert result["settle_fall_us"] == pytest.approx(0.2 * np.log(1000), rel=2e-3)


def test_settle_still_moving(tmp_path):
    write_raw(tmp_path / "settle.raw", [(TRAN, step_record([(1e-6, 0.1e-6), (21e-6, 5e-6)]))])
    failure(bench("settle", tmp_path), "settle.raw: fall edge at 21.001 us: not settled")


def test_settle_pad_not_at_input(tmp_path):
    # A buffer that never wakes leaves the pad at VDD/2, where the load holds it flat. Each
    # edge must then give its whole window, so the row fails, never a short time.
    record = step_record([(1e-6, 0.1e-6), (11e-6, 0.1e-6)])
    record["v(pad)"][:] = VDD / 2
    write_raw(tmp_path / "settle.raw", [(TRAN, record)])
    run = bench("settle", tmp_path)
    result = figures(run)
    assert result["settle_rise_us"] == pytest.approx(10, rel=1e-3)
    assert result["settle_fall_us"] == pytest.approx(30 - 11.001, rel=1e-3)
    assert result["settle_us"] == result["settle_fall_us"]
    assert "# rise edge at 1.001 us did not settle within 9.99" in run.stdout
    assert "# fall edge at 11.001 us did not settle within 18.999 us: pad ends +500 mV from the input" in run.stdout


def test_settle_pad_stuck_high(tmp_path):
    # The pad follows the rise, then stays up: only the fall edge fails.
    record = step_record([(1e-6, 0.1e-6), (11e-6, 0.1e-6)])
    record["v(pad)"] = np.where(record["time"] > 11e-6, VDD / 2 + 0.5, record["v(pad)"])
    write_raw(tmp_path / "settle.raw", [(TRAN, record)])
    run = bench("settle", tmp_path)
    result = figures(run)
    assert result["settle_rise_us"] == pytest.approx(0.1 * np.log(1000), rel=1e-2)
    assert result["settle_fall_us"] == pytest.approx(30 - 11.001, rel=1e-3)
    assert "# fall edge at 11.001 us did not settle" in run.stdout
    assert "pad ends +1e+03 mV from the input" in run.stdout


def test_settle_without_pad(tmp_path):
    record = step_record([(1e-6, 0.1e-6), (11e-6, 0.1e-6)])
    del record["v(pad)"]
    write_raw(tmp_path / "settle.raw", [(TRAN, record)])
    failure(bench("settle", tmp_path), "vector v(pad) not found")


# WAKE

def wake_record(source, final, tau, stop=20e-6, idle=0.3, start=2.001e-6, release=((2.2e-6, 0),)):
    time = np.arange(0, stop + 0.5e-9, 5e-9)

    # an enable glitch ahead of the real enable edge
    enable = VDD * np.interp(time, [0, 1e-6, 1.002e-6, 1.5e-6, 1.502e-6, 2e-6, 2.002e-6, stop],
                             [0, 0, 1, 1, 0, 0, 1, 1])
    pad = np.where(time < start, idle, final + (idle - final) * np.exp(-(time - start) / tau))

    # enb is high from the start and switches at the given times, with 10 ns edges
    times, levels = [0.0], [1.0]
    for at, level in release:
        times += [at, at + 10e-9]
        levels += [levels[-1], level]
    enb = VDD * np.interp(time, times, levels)
    return {"time": time, "v(en)": enable, "v(vins)": np.full_like(time, source), "v(in)": np.full_like(time, source),
            "v(pad)": pad, "v(xdut.enb)": enb}


def pulse(time, centre, height, width):
    return height * np.exp(-((time - centre) / width) ** 2)


def wake_expected(final, tau, idle=0.3):
    return tau * np.log(abs(idle - final) / (1e-3 * final)) * 1e6


def test_wake_good(tmp_path):
    cases = {"wake_high": (0.75 * VDD, 0.5e-6), "wake_low": (0.25 * VDD, 0.8e-6), "wake_mid": (VDD / 2, 0.2e-6)}
    for name, (level, tau) in cases.items():
        write_raw(tmp_path / f"{name}.raw", [(TRAN, wake_record(level, level, tau))], binary=name != "wake_mid")
    run = bench("wake", tmp_path)
    assert figures(run)["wake_us"] == pytest.approx(wake_expected(0.25 * VDD, 0.8e-6), rel=1e-2)
    assert "# worst wake case wake_low" in run.stdout.splitlines()


def test_wake_excursion(tmp_path):
    # One case rises 0.4 V above its final value, the other dips 0.1 V below it.
    high = wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6)
    high["v(pad)"] = high["v(pad)"] + 0.4 * np.exp(-((high["time"] - 6e-6) / 0.2e-6) ** 2)
    low = wake_record(0.25 * VDD, 0.25 * VDD, 0.5e-6, idle=1.2)
    low["v(pad)"] = low["v(pad)"] - 0.1 * np.exp(-((low["time"] - 6e-6) / 0.2e-6) ** 2)
    write_raw(tmp_path / "wake_a.raw", [(TRAN, high)])
    write_raw(tmp_path / "wake_b.raw", [(TRAN, low)])
    run = bench("wake", tmp_path)
    assert figures(run)["wake_excursion_v"] == pytest.approx(0.4, abs=0.02)
    assert "# largest excursion in wake_a" in run.stdout.splitlines()


def test_wake_pad_not_at_input(tmp_path):
    # The load holds a sleeping pad at VDD/2, which looks settled. Such a case must
    # give the whole record after enable, so the row fails, never a short time.
    write_raw(tmp_path / "wake_high.raw", [(TRAN, wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6))])
    write_raw(tmp_path / "wake_stuck.raw", [(TRAN, wake_record(0.75 * VDD, VDD / 2, 0.05e-6))])
    run = bench("wake", tmp_path)
    assert figures(run)["wake_us"] == pytest.approx(20 - 2.001, rel=1e-3)
    assert "# worst wake case wake_stuck" in run.stdout.splitlines()
    assert "# wake_stuck did not wake within 17.99" in run.stdout
    assert "us: pad ends -450 mV from the input" in run.stdout


def test_wake_still_moving(tmp_path):
    record = wake_record(0, 0.75 * VDD, 10e-6)
    record["v(in)"][:] = record["v(pad)"][-1]
    write_raw(tmp_path / "wake_slow.raw", [(TRAN, record)])
    write_raw(tmp_path / "wake_fast.raw", [(TRAN, wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6))])
    run = bench("wake", tmp_path)
    assert figures(run)["wake_us"] == pytest.approx(20 - 2.001, rel=1e-3)
    assert "# wake_slow did not wake within 17.99" in run.stdout
    assert "us: pad still moving at the end of the record" in run.stdout


def test_wake_without_files(tmp_path):
    failure(bench("wake", tmp_path), "no wake_*.raw files")


def case_kicks(run):
    return {found[0]: float(found[1]) for found in re.findall(r"^# (\S+) .*release kick (\S+) mV,", run.stdout, re.M)}


@pytest.mark.parametrize("names", [("wake_a", "wake_b"), ("wake_b", "wake_a")])
def test_wake_release_kick(tmp_path, names):
    # Held below its final value until 2.5 us, one pad kicks 30 mV further down at the
    # release. The other comes down from above and overshoots its final value by 80 mV.
    wrong_way = wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6, start=2.5e-6)
    wrong_way["v(pad)"] = wrong_way["v(pad)"] + pulse(wrong_way["time"], 2.3e-6, -30e-3, 30e-9)
    overshoot = wake_record(0.25 * VDD, 0.25 * VDD, 0.5e-6, idle=1.2)
    overshoot["v(pad)"] = overshoot["v(pad)"] + pulse(overshoot["time"], 6e-6, -80e-3, 0.2e-6)
    write_raw(tmp_path / f"{names[0]}.raw", [(TRAN, wrong_way)])
    write_raw(tmp_path / f"{names[1]}.raw", [(TRAN, overshoot)])

    run = bench("wake", tmp_path)
    assert figures(run)["release_kick_mv"] == pytest.approx(80, abs=0.5)
    assert f"# largest release kick in {names[1]}" in run.stdout.splitlines()
    kicks = case_kicks(run)
    assert kicks[names[0]] == pytest.approx(30, abs=0.1)
    assert kicks[names[1]] == pytest.approx(80, abs=0.5)


def test_wake_release_kick_after_the_last_release(tmp_path):
    # enb falls with the glitch, rises with en's fall, then falls twice after the real edge.
    # Only the 10 mV kick after its last fall counts.
    releases = ((1.2e-6, 0), (1.5e-6, 1), (2.2e-6, 0), (2.4e-6, 1), (2.6e-6, 0))
    record = wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6, start=3e-6, release=releases)
    for centre, height in ((1.3e-6, -200e-3), (2.3e-6, -50e-3), (2.8e-6, -10e-3)):
        record["v(pad)"] = record["v(pad)"] + pulse(record["time"], centre, height, 20e-9)
    write_raw(tmp_path / "wake_late.raw", [(TRAN, record)])
    assert figures(bench("wake", tmp_path))["release_kick_mv"] == pytest.approx(10, abs=0.05)


def test_wake_never_released(tmp_path):
    # enb falls only with the glitch, before en's last rise, and the load holds the pad at VDD/2.
    # The wake row must fail on its time, so the wake figures stand and the kick has no figure.
    write_raw(tmp_path / "wake_high.raw", [(TRAN, wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6))])
    stuck = wake_record(0.25 * VDD, VDD / 2, 0.05e-6, release=((1.2e-6, 0), (1.5e-6, 1)))
    write_raw(tmp_path / "wake_low.raw", [(TRAN, stuck)])
    run = bench("wake", tmp_path)
    assert run.returncode == 0
    assert figures(run)["wake_us"] == pytest.approx(20 - 2.001, rel=1e-3)
    assert "release_kick_mv" not in figures(run)
    assert "# release_kick_mv not measured: enb never fell in wake_low" in run.stdout.splitlines()
    assert "enb never falls through 0.9 V after en rises at 2.0025 us" in run.stdout


def test_wake_truncated_record(tmp_path):
    write_raw(tmp_path / "wake_high.raw", [(TRAN, wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6))])
    data = (tmp_path / "wake_high.raw").read_bytes()
    (tmp_path / "wake_high.raw").write_bytes(data[:len(data) // 3])
    failure(bench("wake", tmp_path), "wake_high.raw: truncated")


def test_wake_without_enb(tmp_path):
    record = wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6)
    del record["v(xdut.enb)"]
    write_raw(tmp_path / "wake_high.raw", [(TRAN, record)])
    failure(bench("wake", tmp_path), "wake_high.raw: vector v(xdut.enb) not found")


def case_inputs(run):
    return {found[0]: float(found[1]) for found in re.findall(r"^# (\S+) .*input kick (\S+) mV$", run.stdout, re.M)}


@pytest.mark.parametrize("names", [("wake_a", "wake_b"), ("wake_b", "wake_a")])
def test_wake_input_kick(tmp_path, names):
    # One pin is pushed 12 mV above its source at the bias start, the other pulled 20 mV below
    # it at the release. A 50 mV glitch before en's last rise is not counted.
    up = wake_record(0.25 * VDD, 0.25 * VDD, 0.5e-6)
    up["v(in)"] = up["v(in)"] + pulse(up["time"], 2.1e-6, 12e-3, 30e-9) + pulse(up["time"], 1.3e-6, 50e-3, 30e-9)
    down = wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6)
    down["v(in)"] = down["v(in)"] + pulse(down["time"], 2.3e-6, -20e-3, 30e-9)
    write_raw(tmp_path / f"{names[0]}.raw", [(TRAN, up)])
    write_raw(tmp_path / f"{names[1]}.raw", [(TRAN, down)])

    run = bench("wake", tmp_path)
    assert figures(run)["wake_input_kick_mv"] == pytest.approx(20, abs=0.05)
    assert f"# largest input kick in {names[1]}, -20 mV" in run.stdout.splitlines()
    kicks = case_inputs(run)
    assert kicks[names[0]] == pytest.approx(12, abs=0.05)
    assert kicks[names[1]] == pytest.approx(-20, abs=0.05)


def test_wake_input_kick_against_the_source_node(tmp_path):
    # The source itself sits 0.1 V off the level of the other case: only the pin's departure counts.
    record = wake_record(0.25 * VDD, 0.25 * VDD, 0.5e-6)
    record["v(vins)"] = record["v(vins)"] + 0.1
    record["v(in)"] = record["v(vins)"] + pulse(record["time"], 3e-6, 4e-3, 30e-9)
    write_raw(tmp_path / "wake_low.raw", [(TRAN, record)])
    assert figures(bench("wake", tmp_path))["wake_input_kick_mv"] == pytest.approx(4, abs=0.02)


def test_wake_without_the_source(tmp_path):
    record = wake_record(0.75 * VDD, 0.75 * VDD, 0.5e-6)
    del record["v(vins)"]
    write_raw(tmp_path / "wake_high.raw", [(TRAN, record)])
    failure(bench("wake", tmp_path), "wake_high.raw: vector v(vins) not found")


# STARTUP

def startup_record(pad_shape, stop=40e-6):
    time = np.arange(0, stop + 0.5e-9, 5e-9)
    supply = VDD * np.clip(time / 10e-6, 0, 1)
    return {"time": time, "v(vdd)": supply, "v(in)": np.full_like(time, VDD / 2), "v(pad)": pad_shape(time)}


def test_startup_good(tmp_path):
    ramp_end = 10e-6 * (1 - 1e-3)
    final = VDD / 2 - 2e-3

    def pad(time):
        return np.where(time < ramp_end, 0.7 * time / ramp_end,
                        final + (0.7 - final) * np.exp(-(time - ramp_end) / 1e-6))

    write_raw(tmp_path / "startup.raw", [(TRAN, startup_record(pad))])
    result = figures(bench("startup", tmp_path))
    assert result["start_us"] == pytest.approx(np.log((final - 0.7) / (1e-3 * final)), rel=1e-2)
    assert result["error_mv"] == pytest.approx(2.0, rel=1e-6)


def test_startup_pad_already_settled(tmp_path):
    write_raw(tmp_path / "startup.raw",
              [(TRAN, startup_record(lambda time: VDD / 2 * np.clip(time / 5e-6, 0, 1)))])
    run = bench("startup", tmp_path)
    assert figures(run)["start_us"] == 0.0
    assert "start_us = 0\n" in run.stdout


def test_startup_still_moving(tmp_path):
    write_raw(tmp_path / "startup.raw",
              [(TRAN, startup_record(lambda time: VDD / 2 * (1 - np.exp(-time / 8e-6))))])
    failure(bench("startup", tmp_path), "startup.raw: not settled")


# ESD

def esd_record(pad_peak, drain_peak, sense_peak):
    time = np.linspace(0, 300e-9, 601)
    pulse = np.interp(time, [0, 50e-9, 60e-9, 160e-9, 170e-9, 300e-9], [0, 0, 1, 1, 0, 0])
    return {"time": time, "v(vdd)": np.full_like(time, VDD),
            "v(pad)": VDD + (pad_peak - VDD) * pulse,
            "v(xdut.drv)": VDD + (drain_peak - VDD) * pulse,
            "v(xdut.sns)": VDD + (sense_peak - VDD) * pulse}


def test_esd_worst_of_both(tmp_path):
    write_raw(tmp_path / "esd_on.raw", [(TRAN, esd_record(5.3, 2.5, 2.0))])
    write_raw(tmp_path / "esd_off.raw", [(TRAN, esd_record(5.0, 3.3, 1.9))])
    result = figures(bench("esd", tmp_path))
    assert result["pad_rise_v"] == pytest.approx(3.2)
    assert result["drain_ratio"] == pytest.approx(1.5 / 3.2)
    assert result["sense_ratio"] == pytest.approx(0.2 / 3.5)


def test_esd_missing_case(tmp_path):
    write_raw(tmp_path / "esd_on.raw", [(TRAN, esd_record(5.3, 2.5, 2.0))])
    failure(bench("esd", tmp_path), "esd_off.raw: raw file is missing")


def test_esd_without_sense(tmp_path):
    record = esd_record(5.0, 3.3, 1.9)
    del record["v(xdut.sns)"]
    write_raw(tmp_path / "esd_on.raw", [(TRAN, esd_record(5.3, 2.5, 2.0))])
    write_raw(tmp_path / "esd_off.raw", [(TRAN, record)])
    failure(bench("esd", tmp_path), "esd_off.raw: vector v(xdut.sns) not found")


def test_truncated_bench_file(tmp_path):
    write_raw(tmp_path / "esd_on.raw", [(TRAN, esd_record(5.3, 2.5, 2.0))])
    data = (tmp_path / "esd_on.raw").read_bytes()
    (tmp_path / "esd_on.raw").write_bytes(data[:-100])
    failure(bench("esd", tmp_path), "esd_on.raw: truncated")


def test_no_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "lysbuf_meas", "esd"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    failure(run, "SIGNOFF_DIR is not set")


# HEADROOM

def headroom_record(margins):
    # margins: device -> (vds, vdsat, id) held for the whole record
    time = np.linspace(0, 90e-6, 91)
    record = {"time": time}
    for device, (vds, vdsat, current) in margins.items():
        name = f"@m.xdut.{device}.msky130_fd_pr__nfet_01v8"
        record[f"v({name}[vds])"] = np.full_like(time, vds)
        record[f"v({name}[vdsat])"] = np.full_like(time, vdsat)
        record[f"i({name}[id])"] = np.full_like(time, current)
    return record


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_worst_device(tmp_path, order):
    devices = {"xin.xmn5": (0.30, 0.10, 10e-6), "xin.xmn6": (0.18, 0.12, 10e-6),
               "xin.xmn1": (0.01, 0.10, 1e-9), "xout.xmno": (0.12, 0.20, 100e-6)}
    write_raw(tmp_path / "headroom.raw", [(TRAN, headroom_record(dict(list(devices.items())[::order])))])
    run = bench("headroom", tmp_path)
    values = figures(run)
    # the idle xmn1 and the output device are left out of the margin
    for level in ("low", "mid", "high"):
        assert values[f"margin_{level}_mv"] == pytest.approx(60.0)
    assert "# worst at mid: xmn6.in" in run.stdout.splitlines()
    assert (tmp_path / "headroom.csv").read_text().count("xmno.out") == 3


def test_headroom_without_raw(tmp_path):
    failure(bench("headroom", tmp_path), "headroom.raw: raw file is missing")


def test_headroom_short_record(tmp_path):
    record = headroom_record({"xin.xmn5": (0.3, 0.1, 1e-5)})
    record = {name: values[:50] for name, values in record.items()}
    write_raw(tmp_path / "headroom.raw", [(TRAN, record)])
    failure(bench("headroom", tmp_path), "record ends before")


# THD

def sine_record(stop=30e-6, tau=0.3e-6, harmonics=None, centre=VDD / 2, amplitude=0.5, source=None):
    """The pad of the distortion deck, and the pin with its own harmonics (source)."""
    time = np.arange(0, stop + 1e-12, 5e-9)
    # ngspice ends the record a rounding error short of the stop time
    time[-1] = np.nextafter(stop, 0)
    phase = 2 * np.pi * 100e3 * time
    pin = centre + amplitude * np.sin(phase)
    pad = pin + 50e-3 * np.exp(-time / tau)
    for order, height in (harmonics or {}).items():
        pad += height * np.cos(order * phase + order)
    for order, height in (source or {}).items():
        pin += height * np.cos(order * phase + order)
    return {"time": time, "v(pad)": pad, "v(in)": pin}


def write_thd(folder, direct, source, binary=True):
    for name, record in (("thd_direct.raw", direct), ("thd_source.raw", source)):
        if record is not None:
            write_raw(folder / name, [(TRAN, record)], binary=binary)


def dbc(height, fundamental):
    return 20 * np.log10(height / fundamental)


def test_thd_known_harmonics(tmp_path):
    # The 10th harmonic is counted and the 11th is not.
    harmonics = {2: 400e-6, 3: 300e-6, 10: 100e-6, 11: 200e-6}
    write_thd(tmp_path, sine_record(harmonics=harmonics), sine_record(harmonics={3: 100e-6}))
    run = bench("thd", tmp_path)
    values = figures(run)
    expected = dbc(np.sqrt(400e-6 ** 2 + 300e-6 ** 2 + 100e-6 ** 2), 0.5)
    assert values["thd_direct_dbc"] == pytest.approx(expected, abs=0.01)
    assert values["thd_source_dbc"] == pytest.approx(dbc(100e-6, 0.5), abs=0.01)
    assert values["thd_dbc"] == values["thd_direct_dbc"]
    assert values["pin_thd_direct_dbc"] < -200
    assert "# direct: harmonics 2 to 10 from 10 to 30 us" in run.stdout.splitlines()
    assert "# worst: direct" in run.stdout.splitlines()


@pytest.mark.parametrize("worse", ["direct", "source"])
def test_thd_worst_of_both_sources(tmp_path, worse):
    # A second harmonic twice as high reads 6.02 dB worse, whichever record holds it.
    records = {"direct": sine_record(harmonics={2: 250e-6}), "source": sine_record(harmonics={2: 250e-6})}
    records[worse] = sine_record(harmonics={2: 500e-6})
    write_thd(tmp_path, records["direct"], records["source"])
    run = bench("thd", tmp_path)
    values = figures(run)
    better = "source" if worse == "direct" else "direct"
    assert values[f"thd_{worse}_dbc"] - values[f"thd_{better}_dbc"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert values["thd_dbc"] == pytest.approx(dbc(500e-6, 0.5), abs=0.01)
    assert values[f"h2_{worse}_dbc"] == values["thd_dbc"]
    assert f"# worst: {worse}" in run.stdout.splitlines()


@pytest.mark.parametrize("centre, amplitude", [(VDD / 2, 0.5), (0.25 * VDD, 0.2)])
def test_thd_error_and_single_harmonics(tmp_path, centre, amplitude):
    # The pin carries 100 uV of the pad's second harmonic, its third in full and a fundamental
    # 1% of the amplitude away from the pad's, so the error holds 300 uV of the second
    # harmonic and the fourth.
    harmonics = {2: 400e-6, 3: 300e-6, 4: 200e-6}
    source = {1: 0.01 * amplitude, 2: 100e-6, 3: 300e-6}
    record = sine_record(harmonics=harmonics, centre=centre, amplitude=amplitude, source=source)
    write_thd(tmp_path, sine_record(centre=centre, amplitude=amplitude), record)
    run = bench("thd", tmp_path)
    values = figures(run)
    total = np.sqrt(400e-6 ** 2 + 300e-6 ** 2 + 200e-6 ** 2)
    assert values["thd_source_dbc"] == pytest.approx(dbc(total, amplitude), abs=0.01)
    assert values["error_thd_source_dbc"] == pytest.approx(dbc(np.hypot(300e-6, 200e-6), amplitude), abs=0.01)
    assert values["pin_thd_source_dbc"] == pytest.approx(dbc(np.hypot(100e-6, 300e-6), amplitude), abs=0.01)
    for order, height in harmonics.items():
        assert values[f"h{order}_source_dbc"] == pytest.approx(dbc(height, amplitude), abs=0.01), order
        assert values[f"h{order}_direct_dbc"] < -200, order
    assert values["thd_dbc"] == values["thd_source_dbc"]
    assert f"# source: pad mean {centre:.4g} V, fundamental {2 * amplitude:.4g} Vpp" in run.stdout.splitlines()


def test_thd_error_of_a_distorted_pin(tmp_path):
    # Distortion that the pad only follows from the pin is no error.
    harmonics = {2: 1e-3, 3: 500e-6}
    record = sine_record(harmonics=harmonics, source=harmonics)
    write_thd(tmp_path, record, record)
    values = figures(bench("thd", tmp_path))
    for case in ("direct", "source"):
        assert values[f"thd_{case}_dbc"] == pytest.approx(dbc(np.hypot(1e-3, 500e-6), 0.5), abs=0.01)
        assert values[f"error_thd_{case}_dbc"] < -200
        assert values[f"pin_thd_{case}_dbc"] == pytest.approx(values[f"thd_{case}_dbc"], abs=0.01)


def test_thd_without_pin(tmp_path):
    record = sine_record(harmonics={2: 1e-3})
    del record["v(in)"]
    write_thd(tmp_path, sine_record(harmonics={2: 1e-3}), record)
    failure(bench("thd", tmp_path), "thd_source.raw: vector v(in) not found")


def distortion_deck_run(folder, parameters):
    # Parameters are set after the deck's own line, as signoff sets them, and the last one counts.
    text = (ROOT / "bench" / "thd.sp").read_text()
    own = next(line for line in text.splitlines() if line.startswith(".param center="))
    settings = "".join(f"\n.param {name}={value}" for name, value in parameters.items())
    text = text.replace(".include $ROOT/circuit/lysbuf.sp",
                        f".param vdd={VDD}\n.include {CASES / 'follower_standin.sp'}")
    (folder / "thd.sp").write_text(text.replace(own, own + settings))
    run = subprocess.run(["ngspice", "-b", "thd.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and "Error" not in run.stdout + run.stderr, run.stdout + run.stderr
    run = bench("thd", folder)
    figures(run)
    found = dict((case, (float(mean), float(swing))) for case, mean, swing in
                 re.findall(r"^# (\w+): pad mean (\S+) V, fundamental (\S+) Vpp$", run.stdout, re.M))
    assert sorted(found) == ["direct", "source"], run.stdout
    return found


# The stand-in's pin divides the source by 1 + rsource / 10k, 1 driven directly and 2 through
# 10 kOhm, and its pad is 10/11 of the pin plus 1/11 of the load's return.
@pytest.mark.parametrize("parameters, centre, amplitude, back", [
    ({}, 0.9, 0.5, 0.9),
    ({"center": 0.25, "vpp": 0.4}, 0.45, 0.2, 0.9),
    ({"center": 0.25, "vpp": 0.4, "ret": 1}, 0.45, 0.2, 0.45),
    ({"center": 0.75, "ret": 1}, 1.35, 0.5, 1.35),
])
def test_distortion_deck_parameters(tmp_path, parameters, centre, amplitude, back):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = distortion_deck_run(tmp_path, parameters)
    for case, divider in (("direct", 1), ("source", 2)):
        mean, swing = found[case]
        assert mean == pytest.approx((10 * centre / divider + back) / 11, rel=2e-3), case
        assert swing == pytest.approx(10 / 11 * 2 * amplitude / divider, rel=2e-3), case


@pytest.mark.parametrize("stop", [15e-6, 25e-6])
def test_thd_short_record(tmp_path, stop):
    # 15 us is shorter than the two periods, and 25 us leaves the start in them.
    write_thd(tmp_path, sine_record(stop=stop, harmonics={2: 1e-3}), sine_record(harmonics={2: 1e-3}))
    failure(bench("thd", tmp_path), "thd_direct.raw: record ends at")


def test_thd_start_not_settled(tmp_path):
    write_thd(tmp_path, sine_record(harmonics={2: 1e-3}), sine_record(tau=5e-6, harmonics={2: 1e-3}))
    failure(bench("thd", tmp_path), "thd_source.raw: not settled")


@pytest.mark.parametrize("missing", ["thd_direct.raw", "thd_source.raw"])
def test_thd_without_raw(tmp_path, missing):
    write_thd(tmp_path, sine_record(harmonics={2: 1e-3}), sine_record(harmonics={2: 1e-3}))
    (tmp_path / missing).unlink()
    failure(bench("thd", tmp_path), f"{missing}: raw file is missing")


def test_thd_garbled_raw(tmp_path):
    write_thd(tmp_path, sine_record(harmonics={2: 1e-3}), sine_record(harmonics={2: 1e-3}), binary=False)
    text = (tmp_path / "thd_source.raw").read_text()
    (tmp_path / "thd_source.raw").write_text(text.replace("No. Points:", "Points"))
    failure(bench("thd", tmp_path), "thd_source.raw: garbled header line")


def test_thd_truncated_raw(tmp_path):
    write_thd(tmp_path, sine_record(harmonics={2: 1e-3}), sine_record(harmonics={2: 1e-3}))
    data = (tmp_path / "thd_direct.raw").read_bytes()
    (tmp_path / "thd_direct.raw").write_bytes(data[:len(data) // 2])
    failure(bench("thd", tmp_path), "thd_direct.raw: truncated")


# SUPPLY AND GROUND REJECTION

def rejection_run(folder, deck):
    # The stand-in sums 0.01 of vdd and 0.1 of vss into the pad, so the two runs are told apart.
    text = deck.replace(".include $ROOT/circuit/lysbuf.sp",
                        f".param vdd={VDD}\n.include {CASES / 'rejection_standin.sp'}")
    (folder / "psrr.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "psrr.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in run.stdout.splitlines()) if name.endswith("_db") and value}


def test_rejection_deck_on_a_known_stand_in(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    values = rejection_run(tmp_path, (ROOT / "bench" / "psrr.sp").read_text())
    assert values["psrr_db"] == pytest.approx(40.0, abs=1e-3)
    assert values["ground_rejection_db"] == pytest.approx(20.0, abs=1e-3)


def test_rejection_deck_fails_without_its_ground_source(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (ROOT / "bench" / "psrr.sp").read_text().replace("alter @vss[acmag]=1\n", "")
    values = rejection_run(tmp_path, deck)
    assert values["psrr_db"] == pytest.approx(40.0, abs=1e-3)
    assert "ground_rejection_db" not in values
