import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
from handover_report import ReportError, lift, read_runs, report  # noqa: E402


def case_lines(name, margin, gain, crossover, phase_at_plain):
    return [f"{name}_phase_margin_deg = {margin}", f"{name}_gain_margin_db = {gain}",
            f"{name}_crossover_mhz = {crossover}", f"{name}_phase_deg = {margin - 180}",
            f"{name}_phase_at_plain_deg = {phase_at_plain}"]


def write_run(folder, corner, level, plain=56.5, mirror=60.6, slow=None):
    run = folder / f"{corner}_level_{level}"
    run.mkdir(parents=True)
    lines = ["# moved 16 gates from sns", "# plain: the split copy alone",
             "# mirror_ideal: summing mirror output held, 8 devices", "# slow: a probe that loses the crossover"]
    lines += case_lines("plain", plain, 11.77, 4.27, plain - 180)
    lines += case_lines("mirror_ideal", mirror, 12.46, 4.31, mirror - 181)
    lines += case_lines("slow", slow, 20.0, 0.3, -140.0) if slow else ["# slow: the loop gain never falls through 0 dB"]
    (run / "command.log").write_text("\n".join(lines) + "\n")
    return run


def test_lifts_of_two_runs(tmp_path):
    write_run(tmp_path, "ff_hot", "0.4")
    write_run(tmp_path, "tt", "0.4", plain=64.3, mirror=66.0, slow=80.0)
    runs = read_runs(tmp_path)
    assert list(runs) == [("tt", 0.4), ("ff_hot", 0.4)]
    assert lift(runs["ff_hot", 0.4], "mirror_ideal") == pytest.approx((4.1, 3.1, 0.69))
    assert lift(runs["tt", 0.4], "mirror_ideal") == pytest.approx((1.7, 0.7, 0.69))
    assert lift(runs["ff_hot", 0.4], "slow") is None
    assert runs["ff_hot", 0.4]["slow"]["none"] == "the loop gain never falls through 0 dB"

    text = report(runs, "signoff sim ...", "abc1234", ("ff_hot", 0.4))
    assert "| ff_hot, 0.4 of VDD | 56.5 | +4.1 | no reading |" in text
    assert "| tt, 0.4 of VDD | 64.3 | +1.7 | +15.7 |" in text
    assert "- mirror_ideal: +3.1 deg of phase at the plain crossover, +4.1 deg of phase margin" in text
    assert "The largest, mirror_ideal, lifts the phase margin by +1.7 to +4.1 deg" in text
    assert "the three largest give mirror_ideal +4.1 and +4.1 deg" in text
    assert "at commit abc1234" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("mirror_ideal_gain_margin_db = 12.46\n", ""), "mirror_ideal lacks gain_margin_db"),
    (lambda text: text.replace("plain_phase_deg", "plain phase"), "unparsed line 'plain phase"),
    (lambda text: text.replace("# plain: the split copy alone\n", ""), "case plain has no description"),
    (lambda text: text.replace("\nplain_", "\nother_").replace("# plain:", "# other:"), "no plain case"),
])
def test_garbled_runs(tmp_path, change, message):
    run = write_run(tmp_path, "ff_hot", "0.4")
    (run / "command.log").write_text(change((run / "command.log").read_text()))
    with pytest.raises(ReportError, match=message):
        read_runs(tmp_path)


def test_missing_runs(tmp_path):
    with pytest.raises(ReportError, match="no run folders"):
        read_runs(tmp_path)
    (tmp_path / "ff_hot_level_0.4").mkdir()
    with pytest.raises(ReportError, match="cannot read"):
        read_runs(tmp_path)


def test_report_needs_its_focus(tmp_path):
    write_run(tmp_path, "tt", "0.4")
    with pytest.raises(ReportError, match="no run at ff_hot, 0.4 of VDD"):
        report(read_runs(tmp_path), "signoff sim ...", "abc1234", ("ff_hot", 0.4))


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_probes_ranked_by_their_phase_lift(tmp_path, first, second):
    run = tmp_path / "ff_hot_level_0.4"
    run.mkdir()
    lines = ["# plain: the split copy alone", "# one: a probe", "# two: another probe"]
    lines += case_lines("plain", 56.0, 12.0, 4.0, -124.0)
    lines += case_lines("one", 57.0, 12.0, 4.0, -124.0 + first)
    lines += case_lines("two", 57.0, 12.0, 4.0, -124.0 + second)
    (run / "command.log").write_text("\n".join(lines) + "\n")
    text = report(read_runs(tmp_path), "signoff sim ...", "abc1234", ("ff_hot", 0.4))
    larger = "one" if first > second else "two"
    assert f"The largest, {larger}, lifts" in text
    assert text.index(f"- {larger}:") < text.index(f"- {'two' if larger == 'one' else 'one'}:")
