"""Model against transistors: density and integrator states"""

import numpy as np

from analysis import bitstream
from analysis.model_params import REFERENCE_V


def read_table(path, pairs):
    """Return the rows of a wrdata file of pairs time and value pairs as an array, time increasing."""
    rows = []
    for number, line in enumerate(open(path).read().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * pairs:
            raise ValueError(f"{path}:{number}: expected {pairs} time and value pairs, found {len(fields)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return data


def states_at(path, instants):
    """Return y1 and y2 in reference units at the given instants from a wrdata file of y1p, y1n, y2p, y2n."""
    data = read_table(path, 4)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < data[0, 0] or instants.max() > data[-1, 0]:
        raise ValueError(f"{path}: sample instants leave the record")
    y1p, y1n, y2p, y2n = (np.interp(instants, data[:, 0], data[:, column]) for column in (1, 3, 5, 7))
    return (y1p - y1n) / REFERENCE_V, (y2p - y2n) / REFERENCE_V


def read_states(path, t0, period, count):
    """Return y1 and y2 in reference units at t0 + k period from a wrdata file of y1p, y1n, y2p, y2n."""
    return states_at(path, t0 + period * np.arange(count))


def density_error_pct(transistor_bits, model_bits):
    """Return the density difference in % of full-scale range (density 0 to 1 spans -1 to +1)."""
    return 100.0 * abs(np.mean(np.asarray(transistor_bits) > 0) - np.mean(np.asarray(model_bits) > 0))


def rms_difference_pct(model, transistor):
    """Return the RMS difference of two state records in % of the reference."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.shape != transistor.shape or model.size == 0:
        raise ValueError(f"state records of {model.shape} and {transistor.shape} do not match")
    return 100.0 * float(np.sqrt(np.mean((model - transistor) ** 2)))


def decisions(path, period, count, vdd):
    """Return the transistors' bits (0 or 1) of cycles 1 to count, read halfway through each cycle."""
    bits = bitstream.read_bits(path, 1.5 * period, period, count, vdd)
    return [int(bit > 0) for bit in bits]
