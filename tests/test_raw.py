import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lysbuf_meas.measure import settle_time
from lysbuf_meas.raw import RawError, read_raw, read_vectors

CASES = Path(__file__).parent / "cases"


# RAW WRITER

def write_raw(path, plots, binary=True):
    with open(path, "wb") as handle:
        for plotname, vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[name]) for name in names]
            complex_data = any(np.iscomplexobj(column) for column in columns)
            points = len(columns[0])
            lines = ["Title: lysbuf test",
                     "Date: Thu Jan  1 00:00:00  1970",
                     f"Plotname: {plotname}",
                     f"Flags: {'complex' if complex_data else 'real'}",
                     f"No. Variables: {len(names)}",
                     f"No. Points: {points}",
                     "Variables:"]
            for index, name in enumerate(names):
                kind = name if name in ("time", "frequency") else "voltage"
                lines.append(f"\t{index}\t{name}\t{kind}")
            lines.append("Binary:" if binary else "Values:")
            handle.write(("\n".join(lines) + "\n").encode())

            if binary:
                if complex_data:
                    table = np.empty((points, 2 * len(names)))
                    table[:, 0::2] = np.column_stack([column.real for column in columns])
                    table[:, 1::2] = np.column_stack([column.imag for column in columns])
                else:
                    table = np.column_stack(columns)
                handle.write(table.astype("<f8").tobytes())
                continue
            for point in range(points):
                for index, column in enumerate(columns):
                    value = column[point]
                    text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
                    handle.write(f"{f' {point}' if index == 0 else ''}\t{text}\n".encode())
                handle.write(b"\n")


def transient(points=101):
    time = np.linspace(0, 1e-6, points)
    return {"time": time, "v(in)": np.sin(time * 1e7), "v(pad)": 1 - np.exp(-time / 2e-7)}


def response(points=21):
    frequency = np.logspace(3, 7, points)
    return {"frequency": frequency, "v(out)": 1 / (1 + 2j * np.pi * frequency * 1e-6)}


# ROUND TRIP

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_real(tmp_path, binary):
    vectors = transient()
    write_raw(tmp_path / "tran.raw", [("Transient Analysis", vectors)], binary)
    plots = read_raw(tmp_path / "tran.raw")
    assert len(plots) == 1 and plots[0].name == "Transient Analysis"
    for name, value in vectors.items():
        np.testing.assert_allclose(plots[0].vectors[name], value, rtol=1e-14)


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_complex_after_real(tmp_path, binary):
    write_raw(tmp_path / "both.raw",
              [("Transient Analysis", transient()), ("AC Analysis", response())], binary)
    plots = read_raw(tmp_path / "both.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]

    gain = plots[1].vectors["v(out)"]
    assert np.iscomplexobj(gain) and not np.iscomplexobj(plots[1].vectors["frequency"])
    np.testing.assert_allclose(gain, response()["v(out)"], rtol=1e-14)
    np.testing.assert_allclose(plots[0].vectors["v(pad)"], transient()["v(pad)"], rtol=1e-14)

    picked = read_vectors(tmp_path / "both.raw", ["frequency", "V(OUT)"])
    np.testing.assert_allclose(picked["v(out)"], gain)


# BROKEN FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="settle.raw: raw file is missing"):
        read_raw(tmp_path / "settle.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("cut", [1, 8, 500])
def test_truncated_binary(tmp_path, cut):
    write_raw(tmp_path / "tran.raw", [("Transient Analysis", transient())])
    data = (tmp_path / "tran.raw").read_bytes()
    (tmp_path / "tran.raw").write_bytes(data[:-cut])
    with pytest.raises(RawError, match="truncated, plot 'Transient Analysis' declares 101 points"):
        read_raw(tmp_path / "tran.raw")


def test_truncated_second_plot(tmp_path):
    write_raw(tmp_path / "both.raw", [("Transient Analysis", transient()), ("AC Analysis", response())])
    data = (tmp_path / "both.raw").read_bytes()
    (tmp_path / "both.raw").write_bytes(data[:-16])
    with pytest.raises(RawError, match="truncated, plot 'AC Analysis'"):
        read_raw(tmp_path / "both.raw")


def test_truncated_ascii(tmp_path):
    write_raw(tmp_path / "tran.raw", [("Transient Analysis", transient())], binary=False)
    lines = (tmp_path / "tran.raw").read_text().splitlines(keepends=True)
    (tmp_path / "tran.raw").write_text("".join(lines[:-3]))
    with pytest.raises(RawError, match="truncated, plot 'Transient Analysis' declares 101 points but only 100"):
        read_raw(tmp_path / "tran.raw")


def test_truncated_header(tmp_path):
    write_raw(tmp_path / "tran.raw", [("Transient Analysis", transient())])
    data = (tmp_path / "tran.raw").read_bytes()
    (tmp_path / "tran.raw").write_bytes(data[:data.index(b"Variables:\n")])
    with pytest.raises(RawError, match="truncated or garbled header"):
        read_raw(tmp_path / "tran.raw")


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 101", b"No. Points: 1O1", "'no. points' missing or not a number"),
    (b"Title:", b"Tit\x00e:", "does not start with 'Title:'"),
    (b"Flags: real", b"Flags: rael", "flags 'rael'"),
    (b"\t1\tv(in)\tvoltage", b"\t7\tv(in)\tvoltage", "garbled variable line 1"),
])
def test_garbled_header(tmp_path, old, new, message):
    write_raw(tmp_path / "tran.raw", [("Transient Analysis", transient())])
    data = (tmp_path / "tran.raw").read_bytes()
    (tmp_path / "tran.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError, match=message):
        read_raw(tmp_path / "tran.raw")


def test_garbled_binary_data(tmp_path):
    write_raw(tmp_path / "tran.raw", [("Transient Analysis", transient())])
    data = bytearray((tmp_path / "tran.raw").read_bytes())
    data[-40:-32] = b"\xff" * 8
    (tmp_path / "tran.raw").write_bytes(bytes(data))
    with pytest.raises(RawError, match="garbled data, plot 'Transient Analysis' holds non-finite"):
        read_raw(tmp_path / "tran.raw")


def test_trailing_garbage(tmp_path):
    write_raw(tmp_path / "tran.raw", [("Transient Analysis", transient())])
    with open(tmp_path / "tran.raw", "ab") as handle:
        handle.write(b"\x12\x34 leftover\n")
    with pytest.raises(RawError, match="garbled"):
        read_raw(tmp_path / "tran.raw")


@pytest.mark.parametrize("old, new", [("\n 50\t", "\n 50\tx"), ("\n 7\t", "\n 8\t")])
def test_garbled_ascii_data(tmp_path, old, new):
    write_raw(tmp_path / "tran.raw", [("Transient Analysis", transient())], binary=False)
    text = (tmp_path / "tran.raw").read_text()
    assert old in text
    (tmp_path / "tran.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(RawError, match="garbled data in plot 'Transient Analysis'"):
        read_raw(tmp_path / "tran.raw")


def test_missing_vector(tmp_path):
    write_raw(tmp_path / "esd_on.raw", [("Transient Analysis", transient())])
    with pytest.raises(RawError, match=r"esd_on.raw: vector v\(sns\) not found"):
        read_vectors(tmp_path / "esd_on.raw", ["time", "v(pad)", "v(sns)"])


# NGSPICE

def test_ngspice_rc(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", str(CASES / "rc.cir")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    tau = 1e-6
    for name in ("rc_tran.raw", "rc_tran_ascii.raw"):
        vectors = read_vectors(tmp_path / name, ["time", "v(in)", "v(out)"])
        time, out = vectors["time"], vectors["v(out)"]
        assert time[-1] == pytest.approx(20e-6) and len(time) > 1000
        np.testing.assert_allclose(out, 1 - np.exp(-time / tau), atol=1e-4)
        assert settle_time(time, out, time[0], 1e-3, final=1.0) == pytest.approx(tau * np.log(1000), rel=1e-2)

    for name in ("rc_ac.raw", "rc_ac_ascii.raw"):
        vectors = read_vectors(tmp_path / name, ["frequency", "v(out)"])
        frequency = vectors["frequency"]
        assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e7)
        np.testing.assert_allclose(vectors["v(out)"], 1 / (1 + 2j * np.pi * frequency * tau), rtol=1e-6)

    plots = read_raw(tmp_path / "rc_both.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    np.testing.assert_allclose(plots[0].vectors["v(out)"],
                               read_vectors(tmp_path / "rc_tran.raw", ["v(out)"])["v(out)"])
    assert np.iscomplexobj(plots[1].vectors["v(out)"])
