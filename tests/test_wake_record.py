import subprocess
import sys

import numpy as np
import pytest

from test_benches import ROOT, TRAN, VDD, pulse, wake_record
from test_raw import write_raw

sys.path.insert(0, str(ROOT / "datasheet"))
from wake_record import RecordError, record, tail_figures  # noqa: E402

NAMES = [f"wake_l{level}_{case}" for level in ("0.25", "0.75") for case in ("p0", "p0.5", "p1", "s1u", "s20u")]
TAIL_TAU = 0.4e-6


def tailed(level, tail_start=1.6, tail_end=0.15, kick=0.0):
    """A wake record whose tailn falls from tail_start to tail_end from en's last rise at 2.001 us."""
    vectors = wake_record(level * VDD, level * VDD, 0.5e-6)
    time = vectors["time"]
    vectors["v(xdut.xin.tailn)"] = np.where(
        time < 2.001e-6, tail_start, tail_end + (tail_start - tail_end) * np.exp(-(time - 2.001e-6) / TAIL_TAU))
    vectors["v(in)"] = vectors["v(in)"] + pulse(time, 2.1e-6, kick, 30e-9)
    return vectors


def write_cases(folder, names=NAMES):
    for index, name in enumerate(names):
        write_raw(folder / f"{name}.raw", [(TRAN, tailed(0.25 if "0.25" in name else 0.75, kick=index * 1e-3))])


def test_tail_figures_of_a_known_fall():
    figures = tail_figures(tailed(0.25))
    # en's last rise crosses VDD/2 halfway along its 2 ns edge, and enb falls at 2.2 us
    assert figures["start"] == pytest.approx(2.001e-6, abs=2e-9)
    assert figures["ready"] == pytest.approx(0.204e-6, abs=5e-9)
    assert figures["tail_1us"] == pytest.approx(0.15 + 1.45 * np.exp(-1 / 0.4), abs=2e-3)
    assert figures["tail_ready"] == pytest.approx(0.15 + 1.45 * np.exp(-0.204 / 0.4), abs=5e-3)
    assert figures["tail_level"] == pytest.approx(TAIL_TAU * np.log(1.45 / 0.05), rel=0.01)


def test_record_of_ten_cases(tmp_path):
    write_cases(tmp_path)
    text = record(tmp_path, "wake_l0.25_p1", "make it", "abc1234", tmp_path / "wake_tail.png")
    assert (tmp_path / "wake_tail.png").stat().st_size > 10000
    assert "from `make it` at abc1234 (extracted macro)" in text
    assert text.count("\n| wake_l") == 10
    # the input kick of the ninth case in sorted order, 8 mV
    assert "| wake_l0.75_s1u |" in text and "| +8.0 mV |" in text
    assert f"tailn is at {0.15 + 1.45 * np.exp(-2.5):.3f} V 1 us after en rises" in text


def test_record_with_a_case_missing(tmp_path):
    write_cases(tmp_path, NAMES[:-1])
    with pytest.raises(RecordError, match="9 wake records instead of 10"):
        record(tmp_path, "wake_l0.25_p1", "make it", "abc1234", tmp_path / "wake_tail.png")


def test_record_without_the_chosen_case(tmp_path):
    write_cases(tmp_path)
    with pytest.raises(RecordError, match="no record wake_l0.5_p1.raw"):
        record(tmp_path, "wake_l0.5_p1", "make it", "abc1234", tmp_path / "wake_tail.png")


def test_record_of_a_garbled_case(tmp_path):
    write_cases(tmp_path)
    path = tmp_path / "wake_l0.75_p0.raw"
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(RecordError, match="wake_l0.75_p0.raw: .*truncated"):
        record(tmp_path, "wake_l0.25_p1", "make it", "abc1234", tmp_path / "wake_tail.png")


def test_record_of_a_case_without_the_tail(tmp_path):
    write_cases(tmp_path)
    vectors = tailed(0.75)
    del vectors["v(xdut.xin.tailn)"]
    write_raw(tmp_path / "wake_l0.75_p0.raw", [(TRAN, vectors)])
    with pytest.raises(RecordError, match="wake_l0.75_p0.raw: no tail vector"):
        record(tmp_path, "wake_l0.25_p1", "make it", "abc1234", tmp_path / "wake_tail.png")


def test_record_of_an_extracted_run(tmp_path):
    # an extracted run writes the tail under its flat name
    write_cases(tmp_path)
    vectors = tailed(0.25, tail_end=0.2)
    vectors["v(xdut.xin_tailn)"] = vectors.pop("v(xdut.xin.tailn)")
    write_raw(tmp_path / "wake_l0.25_p1.raw", [(TRAN, vectors)])
    text = record(tmp_path, "wake_l0.25_p1", "make it", "abc1234", tmp_path / "wake_tail.png")
    assert "within 50 mV of its final 0.200 V" in text


def test_script_fails_on_an_empty_folder(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "datasheet" / "wake_record.py"), str(tmp_path),
                          "--command", "make it", "--commit", "abc1234", "--png", str(tmp_path / "wake_tail.png")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "0 wake records instead of 10" in run.stderr
