"""Phase noise plot of the model."""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import matplotlib.image

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots" / "phase_noise.py"
CASE = ROOT / "tests" / "cases" / "model_corner.json"


def load_script():
    spec = importlib.util.spec_from_file_location("phase_noise", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_from_made_up_corner(tmp_path):
    print("plot: phase noise of the made-up corner", flush=True)
    target = tmp_path / "phase_noise.png"
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(target)], capture_output=True, text=True,
                          timeout=60, env=environment)
    assert done.returncode == 0, done.stderr
    assert "made-up tt" in done.stdout
    height, width = matplotlib.image.imread(target).shape[:2]
    assert (width, height) == (800, 500)
    assert target.stat().st_size < 200_000


def test_plot_fails_on_missing_or_garbled_corner(tmp_path, capsys):
    script = load_script()
    assert script.main([str(tmp_path / "missing.json"), str(tmp_path / "a.png")]) != 0
    data = json.loads(CASE.read_text())
    data["converter"]["skew"] = data["converter"]["skew"][:21]
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(data))
    assert script.main([str(garbled), str(tmp_path / "b.png")]) != 0
    assert "skew" in capsys.readouterr().err
    assert not (tmp_path / "b.png").exists()
    assert script.main([str(CASE)]) != 0
