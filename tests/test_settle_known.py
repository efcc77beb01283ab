"""Settle bench known answers"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from analysis import spice_run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "settle_known.sp"
STEPS = ROOT / "benches" / "settle_steps.spice"
MEASURE = ROOT / "benches" / "settle_measure.spice"
NAMES = ("settle_size", "settle_size_ppm", "settle_ns", "settle_cm_v", "settle_step_v")

# case values: phi2e from its mid-level rise (7.25 ns) to 95 % of its fall (309.525 ns)
WINDOW_S = 309.525e-9 - 7.25e-9
SIZES = [-2.0, 1.0, 0.5, 0.25, 2.0, -1.0, -0.5, -0.25]   # u - v in the stimulus's order


def simulate(tmp_path, tau_fall, tau_rise, steps_edit=None):
    """Run the case, with the stimulus edited when asked, and return ngspice's output."""
    steps = STEPS
    if steps_edit is not None:
        steps = tmp_path / "settle_steps.spice"
        steps.write_text(steps_edit(STEPS.read_text()))
    deck = CASE.read_text()
    for key, value in {"@STEPS@": steps, "@MEASURE@": MEASURE, "@TAUFALL@": tau_fall,
                       "@TAURISE@": tau_rise}.items():
        deck = deck.replace(key, str(value))

    print(f"settle case: tau {tau_fall} s falling, {tau_rise} s rising")
    return spice_run.run_case(tmp_path, deck, 300)


def run_case(tmp_path, tau_fall, tau_rise):
    text = simulate(tmp_path, tau_fall, tau_rise)
    assert "error" not in text.lower(), "the case printed an error"
    values = spice_run.parse(text, NAMES)
    counts = {name: len(values[name]) for name in NAMES}
    expected = {"settle_size": 8, "settle_size_ppm": 8, "settle_ns": 2, "settle_cm_v": 2, "settle_step_v": 1}
    if counts != expected:
        raise spice_run.SimulationError(f"value counts {counts}, expected {expected}")
    return values


@pytest.mark.parametrize("tau_fall, tau_rise", [(40e-9, 30e-9), (30e-9, 40e-9)])
def test_settling_time_of_each_direction(tmp_path, tau_fall, tau_rise):
    values = run_case(tmp_path, tau_fall, tau_rise)
    assert values["settle_size"] == pytest.approx(SIZES)
    expected = [1e9 * tau * math.log(1000) for tau in (tau_fall, tau_rise)]
    assert values["settle_ns"] == pytest.approx(expected, abs=1.0)
    assert values["settle_cm_v"] == pytest.approx([0.9, 0.9], abs=1e-6)
    assert values["settle_step_v"] == pytest.approx([0.4], rel=1e-3)


def test_share_left_where_a_normal_phase_opens(tmp_path):
    # reltol 1e-5 resolves about 10 uV on the 1 V output nodes, 50 ppm of a step of u - v = 1
    values = run_case(tmp_path, 60e-9, 50e-9)
    for size, ppm in zip(values["settle_size"], values["settle_size_ppm"]):
        tau = 60e-9 if size < 0 else 50e-9
        expected = -1e6 * math.exp(-WINDOW_S / tau)
        assert ppm == pytest.approx(expected, rel=0.05, abs=100.0 / abs(size)), f"step {size}"


def test_no_held_phase_fails(tmp_path):
    flat = lambda steps: steps.replace("vkeep keep 0 pwl(", "vkeep unused 0 pwl(", 1) + "vflat keep 0 {vdd}\n"
    text = simulate(tmp_path, 40e-9, 30e-9, flat)
    assert text.count("error: settle found no held phase 2 after a normal one") == 8


def test_decision_that_never_toggles_fails(tmp_path):
    text = simulate(tmp_path, 40e-9, 30e-9, lambda steps: steps.replace("asense [phi1 rst]", "asense [rst rst]", 1))
    assert "error: settle found no full-scale step of each sign" in text
