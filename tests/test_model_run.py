"""Model records run at once"""

import pytest

from analysis import model_run

CYCLES = 1024


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model_run.compile_model(tmp_path_factory.mktemp("compiled"))


def test_records_at_once_match_one_at_a_time_in_order(tmp_path, compiled):
    levels = (0.3, -0.2)
    for order in (levels, levels[::-1]):
        jobs = [(tmp_path / f"at_once_{u}", {"seed": 1, "offset1": u}) for u in order]
        at_once = model_run.run_models(jobs, CYCLES, 1, compiled, dc=0.0)
        for (folder, params), bits in zip(jobs, at_once):
            alone, _ = model_run.run_model(tmp_path / f"alone_{params['offset1']}", params, CYCLES, 1,
                                           compiled=compiled, dc=0.0)
            assert bits == alone
        densities = [sum(bits) / CYCLES for bits in at_once]
        assert (densities[0] < densities[1]) == (order[0] < order[1])


def test_a_failed_record_fails_after_the_others_end(tmp_path, compiled):
    jobs = [(tmp_path / "good", {"seed": 1}), (tmp_path / "bad", {"seed": 1})]
    broken = tmp_path / "broken.vvp"
    broken.write_text("not a compiled model\n")
    with pytest.raises(model_run.ModelError):
        model_run.run_models(jobs, CYCLES, 1, broken, dc=0.0)
    assert (tmp_path / "good" / "params.txt").exists()


def test_track_lag_moves_only_a_moving_input(tmp_path, compiled):
    lagging = {"seed": 1, **{f"track_{k}": 0.05 for k in range(15)}}
    still, _ = model_run.run_model(tmp_path / "dc", {"seed": 1}, CYCLES, 1, compiled=compiled, dc=0.3)
    still_lag, _ = model_run.run_model(tmp_path / "dc_lag", lagging, CYCLES, 1, compiled=compiled, dc=0.3)
    assert still == still_lag
    _, moving = model_run.run_model(tmp_path / "sine", {"seed": 1}, CYCLES, 1, compiled=compiled, bin=3,
                                    amplitude=0.5, states="states.txt")
    _, moving_lag = model_run.run_model(tmp_path / "sine_lag", lagging, CYCLES, 1, compiled=compiled, bin=3,
                                        amplitude=0.5, states="states.txt")
    assert max(abs(a[0] - b[0]) for a, b in zip(moving[100:], moving_lag[100:])) > 1e-4
