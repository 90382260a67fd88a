import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
from offset_report import ReportError, read_samples, report, statistics  # noqa: E402


def write_sample_runs(folder, where, figure, values):
    """Run folders named as signoff names mismatch samples, each with a run.log holding one figure."""
    for index, value in enumerate(values, 1):
        run = folder / f"{where}_sample_{230000 + index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: lysbuf\n{figure} = {value}\n")


def write_runs(folder, level, values):
    write_sample_runs(folder, f"tt_level_{level}", "offset_mv", values)


def test_known_samples(tmp_path):
    write_runs(tmp_path, "0.17", [1.0, 3.0, -2.0, 6.0])
    row = statistics(read_samples(tmp_path)["0.17"])
    assert row["mean"] == pytest.approx(2.0)
    assert row["sigma"] == pytest.approx((34 / 3) ** 0.5)
    assert row["low"] == pytest.approx(2.0 - 3 * (34 / 3) ** 0.5)
    assert row["worst"] == 6.0


@pytest.mark.parametrize("values", [[-7.0, 1.0, 2.0], [2.0, 1.0, -7.0]])
def test_worst_sample_in_either_order(values):
    assert statistics(values)["worst"] == -7.0


def test_levels_kept_apart(tmp_path):
    write_runs(tmp_path, "0.17", [1.0, 1.0])
    write_runs(tmp_path, "0.83", [5.0, 5.0])
    levels = read_samples(tmp_path)
    assert sorted(levels) == ["0.17", "0.83"]
    assert levels["0.83"] == [5.0, 5.0]


def test_budget_verdict(tmp_path):
    text = report({"0.5": [0.0, 1.0, 2.0, 3.0]}, "make offset_record", 6.0)
    assert "within the 6 mV budget" in text
    text = report({"0.5": [0.0, 4.0, -4.0, 0.0]}, "make offset_record", 6.0)
    assert "outside the 6 mV budget" in text


def test_sample_without_figure_fails(tmp_path):
    write_runs(tmp_path, "0.5", [1.0, 2.0])
    (tmp_path / "tt_level_0.5_sample_230002" / "run.log").write_text("no figure: pad 0.9 V against input 0.3 V\n")
    with pytest.raises(ReportError, match="0 offset_mv lines"):
        read_samples(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, "0.5", [1.0, "nan-ish"])
    with pytest.raises(ReportError, match="not a number"):
        read_samples(tmp_path)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, "0.5", [1.0, 2.0])
    (tmp_path / "tt_level_0.5_sample_230001" / "run.log").unlink()
    with pytest.raises(ReportError, match="is missing"):
        read_samples(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="no mismatch samples"):
        read_samples(tmp_path)
