"""Shared test fixtures"""

import numpy as np
import pytest

PERIOD = 625e-9
EDGE_DELAY = 10e-9
EDGE = 1e-9


def square_wave(bits, vdd, period=PERIOD):
    """Return (time, value) of a bit output that switches 10 ns into each cycle with 1 ns edges."""
    level = np.where(np.asarray(bits) > 0, vdd, 0.0)
    time = [0.0]
    value = [level[0]]
    for n in range(1, len(level)):
        time += [n * period + EDGE_DELAY, n * period + EDGE_DELAY + EDGE]
        value += [level[n - 1], level[n]]
    time.append(len(level) * period)
    value.append(level[-1])
    return np.array(time), np.array(value)


def write_wrdata(path, time, value, pairs=1):
    """Write columns as ngspice's wrdata does, repeating the pair for more vectors."""
    with open(path, "w") as file:
        for t, v in zip(time, value):
            file.write("".join(f" {t:.15e}  {v:.15e} " for _ in range(pairs)) + "\n")
    return path


@pytest.fixture
def bits_file(tmp_path):
    """Return a writer of a square-wave wrdata file of a bitstream."""
    def write(bits, vdd=1.8, name="bits.txt", pairs=1):
        time, value = square_wave(bits, vdd)
        return write_wrdata(tmp_path / name, time, value, pairs)
    return write


@pytest.fixture
def wrdata_file(tmp_path):
    """Return a writer of a wrdata file from time and value arrays."""
    def write(time, value, name="wave.txt", pairs=1):
        return write_wrdata(tmp_path / name, time, value, pairs)
    return write
