"""mod_cost post script"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "mod_cost_post.py"


def run(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST), *args], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr, end="")
    return result


def stamps(folder, start, stop):
    (folder / "start.txt").write_text(f"{start}\n")
    (folder / "stop.txt").write_text(f"{stop}\n")


def figures(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_cost_a_cycle(tmp_path):
    stamps(tmp_path, "1766534400.250000000", "1766534432.250000000")
    result = run(tmp_path, "--cycles", "64")
    assert result.returncode == 0
    assert figures(result) == {"transient_s": pytest.approx(32.0), "cost_s_per_cycle": pytest.approx(0.5)}


def test_cycles_divide(tmp_path):
    stamps(tmp_path, "100.0", "132.0")
    assert figures(run(tmp_path, "--cycles", "32"))["cost_s_per_cycle"] == pytest.approx(1.0)


def test_stamps_in_reverse_fail(tmp_path):
    stamps(tmp_path, "132.0", "100.0")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["start.txt", "stop.txt"])
def test_missing_stamp_fails(tmp_path, name):
    stamps(tmp_path, "100.0", "132.0")
    (tmp_path / name).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("text", ["", "100.0 132.0\n", "1.0e2x\n"])
def test_garbled_stamp_fails(tmp_path, text):
    stamps(tmp_path, "100.0", "132.0")
    (tmp_path / "stop.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
