"""Tests of the stored-noise measurement"""

import numpy as np
import pytest

from analysis import noise_check

PERIOD = 625e-9
CS1, CCM1, CF1 = 0.5e-12, 0.125e-12, 2.0e-12


def record(steps, node, output, cycles=8):
    """Return waveforms whose y1 steps by steps[k] each cycle, with node and output offsets at phi2e's fall."""
    time = np.arange(0, (cycles + 2) * PERIOD, 1e-9)
    y1 = np.zeros_like(time)
    x = np.zeros_like(time)
    phi2e = np.zeros_like(time)
    holds = [0.5 * PERIOD + k * PERIOD for k in range(cycles + 1)]
    falls = [hold + 0.5 * PERIOD for hold in holds[:-1]]
    level = 0.0
    for k, (hold, fall) in enumerate(zip(holds[:-1], falls)):
        window = (time >= fall - 300e-9) & (time < fall)
        phi2e[window] = 1.8
        x[(time > fall - 5e-9) & (time < fall + 5e-9)] = node[k]
        y1[(time >= hold) & (time < fall + 5e-9)] = level
        y1[(time > fall - 5e-9) & (time < fall + 5e-9)] = level + output[k]
        level += steps[k]
        y1[time >= fall + 5e-9] = level
    waves = {"time": time, "y1p": y1 / 2, "y1n": -y1 / 2, "xp": x / 2, "xn": -x / 2, "phi2e": phi2e}
    return waves, holds


def quiet_like(waves):
    return {name: (values if name in ("time", "phi2e") else np.zeros_like(values)) for name, values in waves.items()}


def test_known_stored_node_and_output():
    steps = np.array([1e-3, -1e-3] * 4)
    node = np.full(8, 2e-3)
    output = np.full(8, 5e-3)
    waves, holds = record(steps, node, output)
    falls = noise_check.falling_edges(waves["time"], waves["phi2e"], 0.9)
    found = noise_check.stored_noise(waves, quiet_like(waves), holds, falls, CS1, CCM1, CF1)
    assert found["cycles"] == 8
    assert found["stored"] == pytest.approx(1e-3, rel=1e-3)
    assert found["node"] == pytest.approx(2e-3 * 0.375, rel=1e-3)
    assert found["output"] == pytest.approx(5e-3, rel=1e-3)


def test_quiet_twin_is_taken_out():
    steps = np.full(8, 2e-3)
    waves, holds = record(steps, np.zeros(8), np.zeros(8))
    quiet, _ = record(np.full(8, 1e-3), np.zeros(8), np.zeros(8))
    falls = noise_check.falling_edges(waves["time"], waves["phi2e"], 0.9)
    found = noise_check.stored_noise(waves, quiet, holds, falls, CS1, CCM1, CF1)
    assert found["stored"] == pytest.approx(1e-3, rel=1e-3)
    assert noise_check.stored_noise(quiet, waves, holds, falls, CS1, CCM1, CF1)["stored"] == pytest.approx(1e-3, rel=1e-3)


def test_falling_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 1.8])
    assert noise_check.falling_edges(time, signal, 0.9) == pytest.approx([2.5])


def test_sequence_is_seeded_and_sized():
    time, value = noise_check.sequence(3, 1e-3, 2e-9, 2e-5)
    again = noise_check.sequence(3, 1e-3, 2e-9, 2e-5)[1]
    assert np.array_equal(value, again)
    assert time[1] - time[0] == pytest.approx(2e-9)
    assert np.std(value) == pytest.approx(1e-3, rel=0.05)
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.sequence(3, 1e-3, 0.0, 2e-5)


def test_pwl_source_lists_every_point():
    lines = noise_check.pwl_source("vs", "s", [0.0, 1e-9, 2e-9], [0.0, 1.0, -1.0])
    assert lines[0] == "vs s 0 pwl("
    assert lines[-1] == "+ )"
    assert " ".join(lines[1:-1]).count("e") == 6


def test_missing_fall_fails():
    waves, holds = record(np.full(8, 1e-3), np.zeros(8), np.zeros(8))
    falls = noise_check.falling_edges(waves["time"], waves["phi2e"], 0.9)
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.stored_noise(waves, quiet_like(waves), holds, falls[:-1], CS1, CCM1, CF1)


def test_garbled_and_short_files_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1 0 2 0 3 0 4 0 x\n")
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.read_waveforms(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" 0 1 0 2 0 3\n 1 1 1 2 1 3\n")
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.read_waveforms(short)
    with pytest.raises(FileNotFoundError):
        noise_check.read_waveforms(tmp_path / "missing.txt")


def test_reads_five_vectors(wrdata_file):
    path = wrdata_file([0.0, 1e-9, 2e-9], [0.1, 0.2, 0.3], pairs=5)
    waves = noise_check.read_waveforms(path)
    assert list(waves) == ["time", "y1p", "y1n", "xp", "xn", "phi2e"]
    assert waves["phi2e"] == pytest.approx([0.1, 0.2, 0.3])
