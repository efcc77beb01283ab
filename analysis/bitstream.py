"""Bitstream capture from ngspice wrdata"""

import math
from pathlib import Path

import numpy as np

# levels between these fractions of vdd are undecided
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


def read_wrdata(path):
    """Return (time, value) arrays from the first column pair of a wrdata file.

    Every line must hold the same even number of numeric columns. Time must
    increase strictly from line to line.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    rows = []
    line_numbers = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # parse one row
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(numbers) % 2 or (width is not None and len(numbers) != width):
            raise ValueError(f"{path}:{number}: expected time and value pairs, found {len(numbers)} columns")
        if not all(math.isfinite(x) for x in numbers[:2]):
            raise ValueError(f"{path}:{number}: time or value is not finite")
        width = len(numbers)
        rows.append(numbers[:2])
        line_numbers.append(number)

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]

    # check the time axis
    step = np.diff(time)
    if np.any(step <= 0.0):
        row = int(np.argmax(step <= 0.0)) + 1
        raise ValueError(
            f"{path}:{line_numbers[row]}: time {time[row]:.12g} s does not exceed the previous "
            f"{time[row - 1]:.12g} s (write the file after 'set numdgt=15' when steps are finer "
            "than the printed digits)"
        )
    return time, value


def sample(time, value, t0, period, count, vdd):
    """Return count bits (+1 high, -1 low) read at t0 + k period.

    The waveform is interpolated linearly between its points. A level between
    20 % and 80 % of vdd at an instant is undecided and raises.
    """
    if count < 1 or period <= 0.0 or vdd <= 0.0:
        raise ValueError("count, period and vdd must be positive")
    instants = t0 + period * np.arange(count)

    # check the instants against the record
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(
            f"sample instants {instants[0]:.9g} s to {instants[-1]:.9g} s leave the record "
            f"({time[0]:.9g} s to {time[-1]:.9g} s)"
        )

    # threshold at mid-supply
    level = np.interp(instants, time, value)
    undecided = (level > LOW_FRACTION * vdd) & (level < HIGH_FRACTION * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise ValueError(
            f"{np.count_nonzero(undecided)} undecided levels, the first {level[first]:.4g} V "
            f"at {instants[first]:.9g} s (sample {first})"
        )
    return np.where(level > 0.5 * vdd, 1, -1).astype(np.int8)


def read_bits(path, t0, period, count, vdd):
    """Return count bits read from a wrdata file at t0 + k period."""
    time, value = read_wrdata(path)
    return sample(time, value, t0, period, count, vdd)
