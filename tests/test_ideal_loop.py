"""Ideal loop tests"""

import math

import numpy as np
import pytest

from analysis import ideal_loop, spectrum

FS = 1.6e6


def test_zero_input_limit_cycle():
    # Worked by hand from y1 = y2 = 0: the states repeat every four cycles.
    assert ideal_loop.modulate(np.zeros(8)).tolist() == [1, -1, -1, 1, 1, -1, -1, 1]


@pytest.mark.parametrize("u, expected", [(0.25, 0.625), (-0.25, 0.375), (0.0, 0.5)])
def test_dc_density(u, expected):
    bits = ideal_loop.modulate(np.full(320, u))
    assert spectrum.density(bits[64:320]) == pytest.approx(expected, abs=0.0105)


def test_positive_input_gives_more_ones():
    bits = ideal_loop.modulate(np.full(320, 0.1))
    assert spectrum.density(bits[64:]) > 0.5


@pytest.mark.parametrize("tone_hz, tone_bin", [(1000, 41), (2000, 81), (3000, 123)])
def test_sqnr_65536_points(tone_hz, tone_bin):
    # take the odd bin nearest the tone
    count = 65536
    assert tone_bin % 2 == 1
    assert abs(tone_bin * FS / count - tone_hz) < FS / count
    bits = ideal_loop.record(count, tone_bin, 0.5, 0.0, settle=64)
    assert 78.6 <= spectrum.sndr_db(bits, tone_bin, FS) <= 79.9


def test_sqnr_falls_with_amplitude():
    loud = spectrum.sndr_db(ideal_loop.record(4096, 5, 0.5, settle=64), 5, FS)
    quiet = spectrum.sndr_db(ideal_loop.record(4096, 5, 0.05, settle=64), 5, FS)
    assert loud - quiet == pytest.approx(20.0, abs=6.0)


def test_coherent_sine():
    u = ideal_loop.coherent_sine(64, 3, 0.5, math.pi / 2, settle=16)
    assert len(u) == 80
    assert u[0] == pytest.approx(0.5)
    assert u[16] == pytest.approx(0.5 * math.sin(2 * math.pi * 3 * 16 / 64 + math.pi / 2))
    assert np.allclose(u[64:], u[:16])
    assert np.abs(u).max() == pytest.approx(0.5, abs=1e-3)


def test_sine_cycles_in_record():
    u = ideal_loop.coherent_sine(1024, 7, 1.0)
    rising = np.count_nonzero((u < 0) & (np.roll(u, -1) >= 0))
    assert rising == 7


def test_record_skips_settling():
    u = ideal_loop.coherent_sine(256, 3, 0.5, 0.3, settle=40)
    assert ideal_loop.record(256, 3, 0.5, 0.3, settle=40).tolist() == ideal_loop.modulate(u)[40:].tolist()


@pytest.mark.parametrize("u", [np.zeros((2, 2)), [0.0, math.nan]])
def test_bad_input_fails(u):
    with pytest.raises(ValueError):
        ideal_loop.modulate(u)
