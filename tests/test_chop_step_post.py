"""chop_step post script tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "chop_step_post.py"
spec = importlib.util.spec_from_file_location("chop_step_post", POST)
chop_step_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chop_step_post)


def values(loss, common, level=0.3, held=2e-4, negative_level=None):
    """Return deck values for a transition that keeps (1 - loss) of y1 and adds common volts."""
    negative_level = -level if negative_level is None else negative_level
    result = {}
    for polarity, y in (("pos", level), ("neg", negative_level)):
        result[f"y_before_{polarity}"] = y
        result[f"y_after_{polarity}"] = y * (1.0 - loss) + common + held
        result[f"y_before_{polarity}_held"] = y + 0.004
        result[f"y_after_{polarity}_held"] = y + 0.004 + held
    result["held_s_min"] = 1.62
    result["held_c_max"] = 0.0
    return result


def write(folder, entries, extra=""):
    path = Path(folder) / "chop_step.txt"
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in entries.items()) + extra)
    return path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_known_loss_and_common_part():
    loss, common = chop_step_post.state_loss(values(0.012, 0.8e-3))
    assert loss == pytest.approx(0.012, abs=1e-9)
    assert common == pytest.approx(0.8e-3, abs=1e-9)


def test_gain_reads_negative():
    loss, _ = chop_step_post.state_loss(values(-0.004, 0.0))
    assert loss == pytest.approx(-0.004, abs=1e-9)


def test_unequal_levels_in_both_orders():
    first, _ = chop_step_post.state_loss(values(0.002, 1e-3, level=0.31, negative_level=-0.27))
    second, _ = chop_step_post.state_loss(values(0.002, 1e-3, level=0.27, negative_level=-0.31))
    assert first == pytest.approx(0.002, abs=1e-9)
    assert second == pytest.approx(0.002, abs=1e-9)


def test_held_change_is_taken_out():
    entries = values(0.005, 0.0, held=3e-3)
    loss, common = chop_step_post.state_loss(entries)
    assert loss == pytest.approx(0.005, abs=1e-9)
    assert common == pytest.approx(0.0, abs=1e-9)


def test_script_prints_percent(tmp_path):
    write(tmp_path, values(0.0015, 0.0))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "chop_loss_pct = 0.1500" in result.stdout


def test_missing_value_fails(tmp_path):
    entries = values(0.01, 0.0)
    del entries["y_after_neg_held"]
    write(tmp_path, entries)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "missing y_after_neg_held" in result.stderr


def test_garbled_line_fails(tmp_path):
    write(tmp_path, values(0.01, 0.0), extra="y_before_pos = nan-ish\n")
    assert run(tmp_path).returncode != 0


def test_value_not_finite_fails(tmp_path):
    entries = values(0.01, 0.0)
    entries["y_after_pos"] = float("nan")
    write(tmp_path, entries)
    assert run(tmp_path).returncode != 0


def test_repeated_value_fails(tmp_path):
    write(tmp_path, values(0.01, 0.0), extra="y_before_pos = 0.3\n")
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_held_copy_that_chopped_fails():
    entries = values(0.01, 0.0)
    entries["held_s_min"] = 0.1
    with pytest.raises(ValueError):
        chop_step_post.state_loss(entries)


def test_polarities_too_close_fail():
    with pytest.raises(ValueError):
        chop_step_post.state_loss(values(0.01, 0.0, level=0.05))
