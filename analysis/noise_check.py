"""Stored noise of the first integrator from a transient with gate sources"""

import math

import numpy as np

COLUMNS = ("y1p", "y1n", "xp", "xn", "phi2e")


class NoiseCheckError(ValueError):
    """Waveforms that cannot give the stored noise."""


def sequence(seed, sigma, step, stop):
    """Return (time, value) of a seeded Gaussian sequence with a point every step from 0 to stop."""
    if sigma < 0 or step <= 0 or stop <= step:
        raise NoiseCheckError(f"noise sequence: sigma {sigma}, step {step}, stop {stop}")
    count = int(math.floor(stop / step)) + 1
    values = np.random.default_rng(seed).normal(0.0, sigma, count)
    return np.arange(count) * step, values


def pwl_source(name, node, time, value):
    """Return a SPICE PWL voltage source from node to ground, continued over several lines."""
    pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(time, value)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return lines


def read_waveforms(path):
    """Return {time, y1p, y1n, xp, xn, phi2e} from a wrdata file of those five vectors."""
    rows = []
    with open(path) as file:
        for number, line in enumerate(file, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise NoiseCheckError(f"{path}:{number}: not a number") from None
            if len(values) != 2 * len(COLUMNS):
                raise NoiseCheckError(f"{path}:{number}: {len(values)} columns, {2 * len(COLUMNS)} expected")
            rows.append(values)
    if len(rows) < 2:
        raise NoiseCheckError(f"{path}: no waveform")
    data = np.array(rows)
    waves = {"time": data[:, 0]}
    for k, name in enumerate(COLUMNS):
        waves[name] = data[:, 2 * k + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise NoiseCheckError(f"{path}: time runs backwards")
    return waves


def falling_edges(time, signal, level):
    """Return the times at which signal falls through level, linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def stored_noise(noisy, quiet, holds, falls, cs1, ccm1, cf1):
    """Return the RMS noise of y1 stored a cycle and its two estimates, in V differential at y1.

    stored is the change of (noisy - quiet) y1 from one phi1 hold to the next. node is the
    summing node's noise at the phi2e fall times (Cs1 + 2 Ccm1)/Cf1, the charge that stays.
    output is y1's noise at the phi2e fall against the hold before it, the old referral.
    """
    if len(holds) < 3 or len(falls) != len(holds) - 1:
        raise NoiseCheckError(f"{len(holds)} hold times and {len(falls)} phi2e falls")
    if np.any(np.asarray(falls) <= np.asarray(holds[:-1])) or np.any(np.asarray(falls) >= np.asarray(holds[1:])):
        raise NoiseCheckError("a phi2e fall lies outside the cycle between its holds")
    for waves in (noisy, quiet):
        if waves["time"][0] > holds[0] or waves["time"][-1] < holds[-1]:
            raise NoiseCheckError("the waveforms do not span the hold times")

    def difference(name, times):
        at = lambda waves: np.interp(times, waves["time"], waves[name])
        return at(noisy) - at(quiet)

    def differential(plus, minus, times):
        return difference(plus, times) - difference(minus, times)

    y1_hold = differential("y1p", "y1n", holds)
    stored = np.diff(y1_hold)
    node = differential("xp", "xn", falls) * (cs1 + 2.0 * ccm1) / cf1
    output = differential("y1p", "y1n", falls) - y1_hold[:-1]
    rms = lambda values: float(np.sqrt(np.mean(np.square(values))))
    return {"stored": rms(stored), "node": rms(node), "output": rms(output), "cycles": len(stored)}
