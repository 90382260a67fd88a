import subprocess
import sys

import numpy as np
import pytest

from test_benches import ROOT, TRAN, VDD, esd_record, step_record, wake_record
from test_raw import write_raw

sys.path.insert(0, str(ROOT / "datasheet"))
from loading import LoadingError, input_capacitance  # noqa: E402
from plots import PlotError, check_netlist, load_loop  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PLOTS = ["step.png", "transfer.png", "loop.png", "wake.png", "esd.png", "thd.png"]
LEVELS = [0.1, 0.5, 0.9]


# SYNTHETIC RUN

def loop_gain(frequency):
    return 10 ** (66 / 20) / ((1 + 1j * frequency / 1.4e3) * (1 + 1j * frequency / 8e6))


def write_loop(path, level=0.5):
    frequency = np.logspace(1, 9, 321)
    gain = loop_gain(frequency)
    rows = ["frequency_hz,loop_real,loop_imag,level"]
    rows += [f"{f:.9g},{value.real:.9g},{value.imag:.9g},{level:g}" for f, value in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")


def transfer_record():
    source = np.arange(0, VDD + 0.01, 0.02)
    return {"v(v-sweep)": source, "v(in)": source, "v(pad)": np.clip(source, 0.027, VDD - 0.041)}


def synthetic_run(folder):
    run, transfer = folder / "spec", folder / "transfer"
    for index, corner in enumerate(CORNERS):
        settle = run / "settle" / corner
        settle.mkdir(parents=True)
        write_raw(settle / "settle.raw", [(TRAN, step_record([(4e-6, 0.1e-6), (8e-6, 0.15e-6)], stop=12e-6))])

        loop = run / "loop" / corner
        loop.mkdir(parents=True)
        write_loop(loop / "loop.csv")

        (transfer / corner).mkdir(parents=True)
        write_raw(transfer / corner / "transfer.raw", [("DC transfer characteristic", transfer_record())])

        esd = run / "esd" / corner
        esd.mkdir(parents=True)
        write_raw(esd / "esd_on.raw", [(TRAN, esd_record(5.0 + 0.1 * index, 2.5, 2.0))])
        write_raw(esd / "esd_off.raw", [(TRAN, esd_record(5.3, 3.3, 1.9))])

    for corner in ("tt", "ss_cold"):
        wake = run / "wake" / corner
        wake.mkdir(parents=True)
        for level in (0.25, 0.75):
            record = wake_record(level * VDD, level * VDD, 0.5e-6)
            write_raw(wake / f"wake_l{level}_p0.5.raw", [(TRAN, record)])

    (folder / "distortion.csv").write_text(
        "kind,frequency_hz,amplitude_vpp,thd_dbc,corner\n"
        "model,1e4,1,-75,tt\nmodel,1e5,1,-68,tt\nmodel,1e6,1,-52,tt\n"
        "model,1e4,0.5,-82,tt\nmodel,1e5,0.5,-76,tt\nmodel,1e6,0.5,-60,tt\n"
        "transistor,1e5,1,-66,tt\n")
    write_input_runs(folder / "input")
    return run, transfer


def input_cap(index, level):
    """A known capacitance for each corner and level, in pF."""
    return 0.6 + 0.01 * index + 0.1 * level


def write_input_runs(folder, corners=CORNERS, levels=LEVELS):
    for index, corner in enumerate(corners):
        for level in levels:
            run = folder / f"{corner}_level_{level:g}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"Circuit: lysbuf input capacitance\ninput_cap_pf = {input_cap(index, level):.6g}\n")


def plots(folder, run, transfer):
    command = [sys.executable, str(ROOT / "datasheet" / "plots.py"), "--run", str(run),
               "--transfer", str(transfer), "--netlist", "extracted",
               "--distortion", str(folder / "distortion.csv"), "--input", str(folder / "input"),
               "--out", str(folder / "out")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


# TESTS

def test_every_plot_written(tmp_path):
    run = plots(tmp_path, *synthetic_run(tmp_path))
    assert run.returncode == 0, run.stderr
    for name in PLOTS:
        path = tmp_path / "out" / name
        assert path.exists(), name
        assert png_size(path) == (900, 550)
        assert path.stat().st_size < 100_000
        assert f"datasheet/plots.py: wrote {path}" in run.stdout
    path = tmp_path / "out" / "input.png"
    assert png_size(path) == (600, 350)
    assert f"datasheet/plots.py: wrote {path}" in run.stdout


def test_without_distortion(tmp_path):
    run, transfer = synthetic_run(tmp_path)
    (tmp_path / "distortion.csv").unlink()
    result = plots(tmp_path, run, transfer)
    assert result.returncode == 0, result.stderr
    assert not (tmp_path / "out" / "thd.png").exists()
    assert (tmp_path / "out" / "step.png").exists()


@pytest.mark.parametrize("damage, message", [
    ("missing", "esd_off.raw: raw file is missing"),
    ("truncated", "esd_off.raw: truncated"),
])
def test_bad_raw_file(tmp_path, damage, message):
    run, transfer = synthetic_run(tmp_path)
    path = run / "esd" / "ff_cold" / "esd_off.raw"
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:-100])
    result = plots(tmp_path, run, transfer)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list((tmp_path / "out").glob("*.png"))


def test_missing_corner(tmp_path):
    run, transfer = synthetic_run(tmp_path)
    for path in (transfer / "ss_hot").iterdir():
        path.unlink()
    (transfer / "ss_hot").rmdir()
    result = plots(tmp_path, run, transfer)
    assert result.returncode != 0
    assert "ss_hot: run folder is missing" in result.stderr


def test_loop_stops_at_100_mhz(tmp_path):
    run, _ = synthetic_run(tmp_path)
    for frequency, gain, level in load_loop(run / "loop", None).values():
        assert frequency.max() == pytest.approx(100e6)
        assert frequency.min() == 10
        np.testing.assert_allclose(gain, loop_gain(frequency), rtol=1e-8)
        assert level == 0.5


def test_loop_at_a_level(tmp_path):
    for corner in CORNERS:
        (tmp_path / f"{corner}_level_0.83").mkdir()
        write_loop(tmp_path / f"{corner}_level_0.83" / "loop.csv", 0.83)
    records = load_loop(tmp_path, "0.83")
    assert list(records) == CORNERS
    assert all(level == 0.83 for _, _, level in records.values())


@pytest.mark.parametrize("damage, message", [
    (lambda text: None, "loop.csv: cannot read"),
    (lambda text: text.replace("loop_imag", "phase"), "needs the columns"),
    (lambda text: text.replace(",0.5\n", ",half\n", 1), "not a number"),
    (lambda text: text.replace("1000,", "1e99,", 1), "garbled"),
    (lambda text: "\n".join(text.splitlines()[:1]) + "\n", "at least two rows"),
])
def test_bad_loop_record(tmp_path, damage, message):
    run, transfer = synthetic_run(tmp_path)
    path = run / "loop" / "ss_hot" / "loop.csv"
    text = damage(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(PlotError, match=message):
        load_loop(run / "loop", None)
    result = plots(tmp_path, run, transfer)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list((tmp_path / "out").glob("*.png"))


@pytest.mark.parametrize("column, label, fails", [
    ("configured", "extracted", False), ("layout", "extracted", False), ("schematic", "schematic", False),
    ("layout", "schematic", True), ("schematic", "extracted", True),
])
def test_netlist_label(tmp_path, column, label, fails):
    (tmp_path / "values.csv").write_text(f"row,where,value,unit,netlist\nsettling,tt,0.66,us,{column}\n")
    if fails:
        with pytest.raises(PlotError, match=f"reads {column}"):
            check_netlist(tmp_path, label)
    else:
        check_netlist(tmp_path, label)


# INPUT LOADING

def test_input_capacitance_by_corner_and_level(tmp_path):
    # Written in the order ff_hot first, read back in the corners' own order.
    write_input_runs(tmp_path, corners=["ff_hot", "tt", "ss_cold"])
    table = input_capacitance(tmp_path)
    assert list(table) == ["tt", "ss_cold", "ff_hot"]
    assert list(table["ss_cold"]) == LEVELS
    assert table["tt"][0.9] == pytest.approx(input_cap(1, 0.9))
    assert table["ff_hot"][0.1] == pytest.approx(input_cap(0, 0.1))


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "run.log").unlink(), "run.log is missing"),
    (lambda run: (run / "run.log").write_text("input_cap_pf = 0.6\ninput_cap_pf = 0.7\n"), "2 input_cap_pf lines"),
    (lambda run: (run / "run.log").write_text("input_cap_pf = 0.6pF\n"), "is not a number"),
    (lambda run: (run / "run.log").write_text("input_cap_pf = nan\n"), "is no capacitance"),
    (lambda run: (run / "run.log").write_text("input_cap_pf = -0.6\n"), "is no capacitance"),
    (lambda run: run.rename(run.parent / "ss_hot"), "not a run at one input level"),
])
def test_bad_input_run(tmp_path, damage, message):
    run, transfer = synthetic_run(tmp_path)
    damage(tmp_path / "input" / "ss_hot_level_0.5")
    with pytest.raises(LoadingError, match=message):
        input_capacitance(tmp_path / "input")
    result = plots(tmp_path, run, transfer)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list((tmp_path / "out").glob("*.png"))


def test_input_corners_at_different_levels(tmp_path):
    write_input_runs(tmp_path, corners=["tt"], levels=[0.1, 0.5])
    write_input_runs(tmp_path, corners=["ff_hot"], levels=[0.1, 0.9])
    with pytest.raises(LoadingError, match="different input levels"):
        input_capacitance(tmp_path)


def test_input_needs_several_levels(tmp_path):
    write_input_runs(tmp_path, levels=[0.5])
    with pytest.raises(LoadingError, match="one input level"):
        input_capacitance(tmp_path)


def test_input_without_runs(tmp_path):
    with pytest.raises(LoadingError, match="no runs of the input bench"):
        input_capacitance(tmp_path / "missing")
