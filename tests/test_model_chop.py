"""Model chop parameters"""

import pytest

from analysis import model_run

CYCLES = 1024


def run(folder, **params):
    params.setdefault("seed", 1)
    bits, states = model_run.run_model(folder, params, CYCLES, 1, dc=0.3, states="states.txt")
    return bits, states


def test_lossless_chop_without_offset_changes_nothing(tmp_path):
    plain, _ = run(tmp_path / "plain")
    chopped, _ = run(tmp_path / "chopped", chop_period=16, chop_loss=0.0)
    assert chopped == plain


def test_loss_scales_y1_every_eight_cycles(tmp_path):
    _, plain = run(tmp_path / "plain")
    _, chopped = run(tmp_path / "chopped", chop_period=16, chop_loss=0.01)
    moved = [n for n in range(CYCLES) if abs(chopped[n][0] - plain[n][0]) > 1e-12]
    assert moved, "a 1 % loss left y1 untouched"
    assert chopped[moved[0]][0] == pytest.approx(0.99 * plain[moved[0]][0], rel=1e-6)


def test_offset_changes_sign_with_the_chop_state(tmp_path):
    with_offset, _ = run(tmp_path / "offset", offset1=0.02)
    chopped, _ = run(tmp_path / "chopped", offset1=0.02, chop_period=16)
    plain, _ = run(tmp_path / "plain")
    density = lambda bits: sum(bits) / len(bits)
    assert density(with_offset) - density(plain) == pytest.approx(0.01, abs=0.003)
    assert abs(density(chopped) - density(plain)) < 0.003


def test_odd_chop_period_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        run(tmp_path / "odd", chop_period=15)
