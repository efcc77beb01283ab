"""Overload recovery tests"""

import math

import pytest

from analysis import recovery

BOUNDS = ((-0.5, 0.5), (-0.4, 0.4))


def test_envelope_takes_each_state_apart():
    rows = [(0.1, -0.3), (-0.6, 0.2), (0.4, 0.35)]
    assert recovery.envelope(rows) == ((-0.6, 0.4), (-0.3, 0.35))


def test_recovery_counts_from_the_burst_end():
    # burst rows 2 to 4, y2 outside until row 6, y1 swings out once more at row 7
    rows = [(0.0, 0.0)] * 2 + [(2.0, 2.0)] * 3 + [(0.1, -0.9), (0.2, 0.1), (-0.7, 0.1)] + [(0.1, 0.1)] * 4
    assert recovery.recovery_cycles(rows, BOUNDS, 5) == 3


def test_recovery_sees_either_state_outside_in_both_signs():
    inside = [(0.0, 0.0)] * 4
    assert recovery.recovery_cycles([(0.0, -0.45)] + inside, BOUNDS, 0) == 1
    assert recovery.recovery_cycles([(0.55, 0.0)] + inside, BOUNDS, 0) == 1
    assert recovery.recovery_cycles(inside, BOUNDS, 0) == 0


def test_a_record_that_ends_outside_has_not_recovered():
    assert recovery.recovery_cycles([(0.0, 0.0), (0.0, 0.5)], BOUNDS, 0) is None


@pytest.mark.parametrize("rows", [[], [(0.1,)], [(0.1, math.nan)], [(0.1, "high")]])
def test_garbled_records_fail(rows):
    with pytest.raises((recovery.RecoveryError, ValueError)):
        recovery.envelope(rows)


def test_a_burst_end_outside_the_record_fails():
    with pytest.raises(recovery.RecoveryError):
        recovery.recovery_cycles([(0.0, 0.0)] * 3, BOUNDS, 3)
    with pytest.raises(recovery.RecoveryError):
        recovery.recovery_cycles([(0.0, 0.0)] * 3, ((0.5, -0.5), (-0.4, 0.4)), 0)
