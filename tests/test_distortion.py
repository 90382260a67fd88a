import subprocess
import sys

import pytest

from test_benches import ROOT

SCRIPT = ROOT / "datasheet" / "distortion.py"
MODEL = ["model,30000,0.4,-75.1,tt", "model,30000,1,-66.6,tt", "model,100000,0.4,-64.4,tt", "model,100000,1,-56.5,tt"]


def record(tmp_path, rows, runs=()):
    table = tmp_path / "distortion.csv"
    table.write_text("\n".join(["kind,frequency_hz,amplitude_vpp,thd_dbc,corner", *rows]) + "\n")
    extra = [word for command, folder in runs for word in ("--run", command, str(folder))]
    return subprocess.run([sys.executable, str(SCRIPT), str(table), "--command", "make distortion", *extra],
                          capture_output=True, text=True, timeout=60)


DIRECT = {"thd": -61.2, "pin_thd": -208.0, "error_thd": -61.2, "h2": -70.1, "h3": -65.5, "h4": -68.9}
SOURCE = {"thd": -62.5, "pin_thd": -66.0, "error_thd": -63.4, "h2": -71.0, "h3": -66.4, "h4": -69.8}


def post_log(direct=DIRECT, source=SOURCE):
    figures = {"thd_dbc": max(direct["thd"], source["thd"])}
    for case, values in (("direct", direct), ("source", source)):
        figures.update({f"{name}_{case}_dbc": value for name, value in values.items()})
    return "".join(f"{key} = {value}\n" for key, value in figures.items()) + "# worst: direct\n"


def thd_run(folder, name, text=None):
    case = folder / "spec" / "thd_transistor" / name
    case.mkdir(parents=True)
    (case / "post.log").write_text(post_log() if text is None else text)


def test_every_transistor_point_beside_its_model_point(tmp_path):
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt", "transistor,100000,0.4,-57.93,tt"])
    assert run.returncode == 0, run.stderr
    assert "| 100 kHz | 1 Vpp | -58.0 dBc | -56.5 dBc | +1.5 dB |" in run.stdout
    assert "| 100 kHz | 0.4 Vpp | -57.93 dBc | -64.4 dBc | -6.5 dB |" in run.stdout
    assert "At these 2 points the model lies -6.5 to +1.5 dB from the extracted macro." in run.stdout


def test_transistor_point_without_a_model_point(tmp_path):
    run = record(tmp_path, MODEL + ["transistor,10000,1,-70,tt"])
    assert run.returncode != 0
    assert "no model row at the transistor point" in run.stderr


def test_no_transistor_point(tmp_path):
    run = record(tmp_path, MODEL)
    assert run.returncode != 0
    assert "at least one transistor row" in run.stderr


def test_transistor_runs_name_their_case(tmp_path):
    # The hot corner's name holds an underscore, each run gives a row for each source, and each
    # row gives its own deck parameters.
    folder = tmp_path / "levels"
    thd_run(folder, "ss_hot_center_0.25_vpp_0.4")
    thd_run(folder, "tt_ret_1", post_log(source=dict(SOURCE, thd=-60.4)))
    thd_run(folder, "tt")
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt"], [("signoff sim levels", folder)])
    assert run.returncode == 0, run.stderr
    rows = [line for line in run.stdout.splitlines() if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert rows == [
        "| tt | 0.5 | 1 Vpp | direct | VDD/2 | -61.2 | < -150 | -61.2 | -70.1 | -65.5 | -68.9 |",
        "| tt | 0.5 | 1 Vpp | 10 kOhm | VDD/2 | -62.5 | -66.0 | -63.4 | -71.0 | -66.4 | -69.8 |",
        "| tt | 0.5 | 1 Vpp | direct | centre | -61.2 | < -150 | -61.2 | -70.1 | -65.5 | -68.9 |",
        "| tt | 0.5 | 1 Vpp | 10 kOhm | centre | -60.4 | -66.0 | -63.4 | -71.0 | -66.4 | -69.8 |",
        "| ss_hot | 0.25 | 0.4 Vpp | direct | VDD/2 | -61.2 | < -150 | -61.2 | -70.1 | -65.5 | -68.9 |",
        "| ss_hot | 0.25 | 0.4 Vpp | 10 kOhm | VDD/2 | -62.5 | -66.0 | -63.4 | -71.0 | -66.4 | -69.8 |",
    ]
    assert "`signoff sim levels`" in run.stdout.splitlines()


@pytest.mark.parametrize("case", ["direct", "source"])
def test_transistor_run_without_a_figure(tmp_path, case):
    folder = tmp_path / "levels"
    text = "".join(line + "\n" for line in post_log().splitlines() if not line.startswith(f"pin_thd_{case}_dbc"))
    thd_run(folder, "tt", text)
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt"], [("signoff sim levels", folder)])
    assert run.returncode != 0
    assert f"no pin_thd_{case}_dbc" in run.stderr


def test_transistor_run_garbled_figure(tmp_path):
    folder = tmp_path / "levels"
    thd_run(folder, "tt", post_log().replace("h3_source_dbc = -66.4", "h3_source_dbc = -66.4.1"))
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt"], [("signoff sim levels", folder)])
    assert run.returncode != 0
    assert "post.log" in run.stderr


def test_transistor_run_without_its_log(tmp_path):
    folder = tmp_path / "levels"
    (folder / "spec" / "thd_transistor" / "tt").mkdir(parents=True)
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt"], [("signoff sim levels", folder)])
    assert run.returncode != 0
    assert "post.log is missing" in run.stderr


def test_transistor_run_folder_empty(tmp_path):
    (tmp_path / "empty").mkdir()
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt"], [("signoff sim empty", tmp_path / "empty")])
    assert run.returncode != 0
    assert "no runs of the thd_transistor bench" in run.stderr
