import subprocess
import sys

from test_benches import ROOT

SCRIPT = ROOT / "datasheet" / "distortion.py"
MODEL = ["model,30000,0.4,-75.1,tt", "model,30000,1,-66.6,tt", "model,100000,0.4,-64.4,tt", "model,100000,1,-56.5,tt"]


def record(tmp_path, rows):
    table = tmp_path / "distortion.csv"
    table.write_text("\n".join(["kind,frequency_hz,amplitude_vpp,thd_dbc,corner", *rows]) + "\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(table), "--command", "make distortion"],
                          capture_output=True, text=True, timeout=60)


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
