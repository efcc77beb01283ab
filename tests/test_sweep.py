"""Model sweep script tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sweep_fails_without_model_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "sweep.py"), "--runs", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "params.txt missing" in result.stderr


def test_sweep_fails_on_garbled_run_times(tmp_path):
    (tmp_path / "times.txt").write_text("overload_tt\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "sweep.py"), "--runs", str(tmp_path),
                             "--times", str(tmp_path / "times.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a line of name and seconds" in result.stderr
