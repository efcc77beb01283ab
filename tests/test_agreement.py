"""Model agreement measurement tests"""

import numpy as np
import pytest

from analysis import agreement


def write_states(path, time, y1p, y1n, y2p, y2n):
    with open(path, "w") as out:
        for row in zip(time, y1p, y1n, y2p, y2n):
            out.write("".join(f" {row[0]:.15e}  {value:.15e} " for value in row[1:]) + "\n")
    return path


def test_states_read_differential_in_reference_units(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    path = write_states(tmp_path / "s.txt", time, 0.9 + 0.1 * np.ones(101), 0.9 - 0.1 * np.ones(101),
                        0.9 - 0.2 * np.ones(101), 0.9 + 0.2 * np.ones(101))
    y1, y2 = agreement.read_states(path, 1e-6, 1e-6, 5)
    assert np.allclose(y1, 0.25) and np.allclose(y2, -0.5)


def test_states_refuse_a_short_or_garbled_record(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_states(tmp_path / "s.txt", time, *(np.ones(11),) * 4)
    with pytest.raises(ValueError):
        agreement.read_states(path, 0.0, 1e-6, 5)
    (tmp_path / "g.txt").write_text("0 1 0 1\n")
    with pytest.raises(ValueError):
        agreement.read_states(tmp_path / "g.txt", 0.0, 1e-7, 2)


def test_density_error_in_percent_of_range_both_orders():
    assert agreement.density_error_pct([1, 1, 1, 0], [1, 1, 0, 0]) == pytest.approx(25.0)
    assert agreement.density_error_pct([1, 1, 0, 0], [1, 1, 1, 0]) == pytest.approx(25.0)
    assert agreement.density_error_pct([1, -1, 1, -1], [1, 0, 1, 0]) == pytest.approx(0.0)


def test_rms_difference():
    assert agreement.rms_difference_pct([0.1, 0.1], [0.1, 0.1]) == 0.0
    assert agreement.rms_difference_pct([0.01, -0.01], [0.0, 0.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        agreement.rms_difference_pct([0.1], [0.1, 0.2])
