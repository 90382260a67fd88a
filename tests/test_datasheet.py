import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))
from build import gain_error_yield  # noqa: E402
from test_offset_report import write_sample_runs  # noqa: E402


def write_samples(folder, corner, values):
    write_sample_runs(folder, corner, "gain_error_signed_pct", values)


def test_yield_counts_both_signs(tmp_path):
    write_samples(tmp_path, "ss_hot", [0.1, -0.25, 0.2, 0.3, -0.05])
    write_samples(tmp_path, "tt", [0.0, 0.1])
    rows = gain_error_yield(tmp_path)
    count, within, mean, sigma = rows["ss_hot"]
    assert (count, within) == (5, 3)
    assert mean == pytest.approx(0.06)
    assert sigma == pytest.approx(0.21622, abs=1e-4)
    assert rows["tt"][:2] == (2, 2)


def test_nominal_runs_are_not_samples(tmp_path):
    write_samples(tmp_path, "tt", [0.1, 0.1])
    (tmp_path / "ff_hot").mkdir()
    assert list(gain_error_yield(tmp_path)) == ["tt"]


def test_sample_without_figure_fails(tmp_path):
    write_samples(tmp_path, "tt", [0.1, 0.1])
    (tmp_path / "tt_sample_230002" / "run.log").write_text("low_v = 0.027\n")
    with pytest.raises(SystemExit, match="0 gain_error_signed_pct lines"):
        gain_error_yield(tmp_path)


def test_one_sample_fails(tmp_path):
    write_samples(tmp_path, "tt", [0.1])
    with pytest.raises(SystemExit, match="at least two"):
        gain_error_yield(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(SystemExit, match="no mismatch samples"):
        gain_error_yield(tmp_path)
