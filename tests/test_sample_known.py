"""Sample bench known answers"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from analysis import spice_run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "sample_held_known.sp"
MEASURE = ROOT / "benches" / "sample_measure.spice"
LEVELS = (-1.0, -0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5, 1.0)
REFERENCE_V = 0.8

# case values: the bottom plate settles for 298.275 ns, from the phi1 switch closing at
# T/2 + 5.25 ns to phi1e leaving 95 % of its rail at T - 8.975 ns, with tau = 65k * 600f
SETTLE_S = 298.275e-9
TAU_S = 65e3 * 600e-15
SHARE = math.exp(-SETTLE_S / TAU_S)
NAMES = ("sample_err_pct", "sample_miss_pct", "sample_level", "sample_after_v", "sample_voltage_pct",
         "sample_pair_level", "sample_level_part_pct", "sample_reference_part_pct", "sample_level_pct")


def held_pct(level, after_vrefp, offset_v):
    """Held error in % of full scale: the offset settled on p, and the share left of the last reference."""
    previous = 1.0 if after_vrefp else -1.0
    return 100 * (offset_v * (1 - SHARE) / REFERENCE_V + SHARE * (previous - level))


def simulate(tmp_path, offset_v=0.0, kick_v=0.5, edit=lambda text: text, measure_edit=None):
    """Run the case and return ngspice's output, with the measurement file edited when asked."""
    measure = MEASURE
    if measure_edit is not None:
        measure = tmp_path / "sample_measure.spice"
        measure.write_text(measure_edit(MEASURE.read_text()))
    deck = CASE.read_text()
    for key, value in {"@MEASURE@": measure, "@OFFSET@": offset_v, "@KICK@": kick_v}.items():
        deck = deck.replace(key, str(value))

    print(f"sample case: offset {offset_v} V, kick {kick_v} V")
    return spice_run.run_case(tmp_path, edit(deck), 120)


def run_case(tmp_path, offset_v=0.0, kick_v=0.5, edit=lambda text: text, measure_edit=None):
    values = spice_run.parse(simulate(tmp_path, offset_v, kick_v, edit, measure_edit), NAMES)
    counts = {name: len(values[name]) for name in NAMES}
    expected = dict.fromkeys(NAMES[:5], 18) | dict.fromkeys(NAMES[5:8], 9) | {"sample_level_pct": 1}
    if counts != expected:
        raise spice_run.SimulationError(f"value counts {counts}, expected {expected}")
    return values


def figures(text):
    """Return every 'name = number' figure as a sign-off row would read it, error lines and all."""
    values = {}
    for line in text.splitlines():
        match = spice_run.VALUE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def held_misses(values, offset_v):
    """Return the held readings that miss the known answer, as (reading, expected) pairs."""
    afters = [after > 0.9 for after in values["sample_after_v"]]
    expected = [held_pct(level, after, offset_v) for level, after in zip(values["sample_level"], afters)]
    return [(held, answer) for held, answer in zip(values["sample_miss_pct"], expected)
            if abs(held - answer) > max(0.02 * abs(answer), 2e-4)]


@pytest.mark.parametrize("offset_v", [160e-6, -160e-6])
def test_held_charge_reads_back(tmp_path, offset_v):
    values = run_case(tmp_path, offset_v)
    afters = [after > 0.9 for after in values["sample_after_v"]]
    assert afters == [False, True] * 9
    assert values["sample_level"] == pytest.approx([level for level in LEVELS for _ in range(2)], abs=1e-6)
    expected = [held_pct(level, after, offset_v)
                for level, after in zip(values["sample_level"], afters)]
    assert held_misses(values, offset_v) == []
    assert values["sample_err_pct"] == pytest.approx([abs(e) for e in expected], rel=0.02, abs=2e-4)


@pytest.mark.parametrize("offset_v", [160e-6, -160e-6])
def test_level_and_reference_parts(tmp_path, offset_v):
    values = run_case(tmp_path, offset_v)
    offset_pct = 100 * offset_v * (1 - SHARE) / REFERENCE_V
    level_parts = [offset_pct - 100 * SHARE * level for level in LEVELS]
    assert values["sample_pair_level"] == pytest.approx(list(LEVELS), abs=1e-6)
    assert values["sample_level_part_pct"] == pytest.approx(level_parts, rel=0.02, abs=2e-4)
    assert values["sample_reference_part_pct"] == pytest.approx([100 * SHARE] * 9, rel=0.02)

    # the worst level lies at -1 for a positive offset and at +1 for a negative one
    worst = max(level_parts, key=abs)
    assert abs(worst) == pytest.approx(abs(level_parts[0 if offset_v > 0 else -1]))
    assert values["sample_level_pct"][0] == pytest.approx(abs(worst), rel=0.02)


def test_kick_after_the_top_plate_opens_moves_only_the_voltage(tmp_path):
    (tmp_path / "quiet").mkdir()
    quiet = run_case(tmp_path / "quiet", kick_v=0.0)
    kicked = run_case(tmp_path, kick_v=0.5)
    assert kicked["sample_miss_pct"] == pytest.approx(quiet["sample_miss_pct"], abs=2e-4)

    # 0.5 V through 100 fF moves the floating p plate about 0.34 V, and the top node's
    # 50 fF of 550 fF passes about 28 mV of it across Cs1, 3.4 % of full scale
    for held, voltage in zip(kicked["sample_miss_pct"], kicked["sample_voltage_pct"]):
        assert 2.5 < voltage - held < 4.0


# Each edit reads the held error after phi1e has opened the top plates: at the old
# mid-lead time, or 1 ns after phi1e's mid-level fall.
LATE_READINGS = {
    "mid_lead": ("meas tran held_edge find miss at=$&t_hold", "meas tran held_edge find miss at=$&t_voltage"),
    "after_mid_fall": ("let t_hold = t_early\n", "let t_hold = t_top + 1n\n"),
}


@pytest.mark.parametrize("late", sorted(LATE_READINGS))
def test_reading_after_the_top_plate_opens_is_caught(tmp_path, late):
    old, new = LATE_READINGS[late]
    assert old in MEASURE.read_text()
    values = run_case(tmp_path, 160e-6, measure_edit=lambda text: text.replace(old, new))
    assert len(held_misses(values, 160e-6)) == 18


def test_missing_phase_fails(tmp_path):
    drop = lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vphi1e "))
    with pytest.raises(spice_run.SimulationError):
        run_case(tmp_path, edit=drop)


def test_decision_held_fails(tmp_path):
    hold = lambda text: text.replace("vd d 0 pulse(0 {vdd} {0.5*period+50n} 1n 1n {period-1n} {2*period})",
                                     "vd d 0 {vdd}")
    with pytest.raises(spice_run.SimulationError, match="same reference"):
        run_case(tmp_path, edit=hold)
    assert figures(simulate(tmp_path, edit=hold))["sample_level_pct"] == [100.0]


def test_missing_measurement_file_fails(tmp_path):
    moved = lambda text: text.replace("benches/sample_measure.spice", "benches/no_such_measure.spice")
    with pytest.raises(spice_run.SimulationError):
        run_case(tmp_path, edit=moved)


# Garbled runs: no phi1e edge at all (2.2 periods, so no pair is read), a run that stops
# after five pairs (later meas fail and would keep their last values), and no phi1e source.
# With no offset every held error of the case lies below 0.1 %, so a stale one would pass.
GARBLED = {
    "no_pair": lambda text: text.replace(".tran 1n {20.2*period}", ".tran 1n {2.2*period}"),
    "stopped": lambda text: text.replace(".tran 1n {20.2*period}", ".tran 1n {12.2*period}"),
    "no_phase": lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vphi1e ")),
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_garbled_run_fails_both_rows(tmp_path, garble):
    values = figures(simulate(tmp_path, 0.0, edit=GARBLED[garble]))
    for name, limit in (("sample_level_pct", 0.005), ("sample_err_pct", 0.1)):
        printed = values.get(name, [])
        print(f"{garble}: {name} {printed}")
        assert not printed or max(printed) > limit
    assert values.get("sample_level_pct", [100.0]) == [100.0]
    with pytest.raises(spice_run.SimulationError):
        run_case(tmp_path, 0.0, edit=GARBLED[garble])
