import subprocess
import sys

from test_benches import ROOT

SCRIPT = ROOT / "datasheet" / "distortion.py"
MODEL = ["model,30000,0.4,-75.1,tt", "model,30000,1,-66.6,tt", "model,100000,0.4,-64.4,tt", "model,100000,1,-56.5,tt"]


def record(tmp_path, rows, runs=()):
    table = tmp_path / "distortion.csv"
    table.write_text("\n".join(["kind,frequency_hz,amplitude_vpp,thd_dbc,corner", *rows]) + "\n")
    extra = [word for command, folder in runs for word in ("--run", command, str(folder))]
    return subprocess.run([sys.executable, str(SCRIPT), str(table), "--command", "make distortion", *extra],
                          capture_output=True, text=True, timeout=60)


FIGURES = {"thd_dbc": -61.2, "pin_thd_dbc": -66.0, "error_thd_dbc": -63.4, "h2_dbc": -70.1, "h3_dbc": -65.5,
           "h4_dbc": -68.9}


def thd_run(folder, name, figures=FIGURES):
    case = folder / "spec" / "thd_transistor" / name
    case.mkdir(parents=True)
    (case / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items())
                                   + "# harmonics 2 to 10 from 10 to 30 us\n")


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
    # The hot corner's name holds an underscore, and each row gives its own deck parameters.
    folder = tmp_path / "levels"
    thd_run(folder, "ss_hot_center_0.25_vpp_0.4")
    thd_run(folder, "tt_rsource_0", dict(FIGURES, pin_thd_dbc=-208.0))
    thd_run(folder, "tt", dict(FIGURES, thd_dbc=-62.5))
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt"], [("signoff sim levels", folder)])
    assert run.returncode == 0, run.stderr
    rows = [line for line in run.stdout.splitlines() if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert rows[0] == "| tt | 0.5 | 1 Vpp | 10k Ohm | VDD/2 | -62.5 | -66.0 | -63.4 | -70.1 | -65.5 | -68.9 |"
    assert rows[1] == "| tt | 0.5 | 1 Vpp | direct | VDD/2 | -61.2 | < -150 | -63.4 | -70.1 | -65.5 | -68.9 |"
    assert rows[2] == "| ss_hot | 0.25 | 0.4 Vpp | 10k Ohm | VDD/2 | -61.2 | -66.0 | -63.4 | -70.1 | -65.5 | -68.9 |"
    assert "`signoff sim levels`" in run.stdout.splitlines()


def test_transistor_run_without_a_figure(tmp_path):
    folder = tmp_path / "levels"
    thd_run(folder, "tt", {name: value for name, value in FIGURES.items() if name != "pin_thd_dbc"})
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt"], [("signoff sim levels", folder)])
    assert run.returncode != 0
    assert "no pin_thd_dbc" in run.stderr


def test_transistor_run_folder_empty(tmp_path):
    (tmp_path / "empty").mkdir()
    run = record(tmp_path, MODEL + ["transistor,100000,1,-58.0,tt"], [("signoff sim empty", tmp_path / "empty")])
    assert run.returncode != 0
    assert "no runs of the thd_transistor bench" in run.stderr
