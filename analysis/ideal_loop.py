"""Ideal second-order loop"""

import math

import numpy as np

A1 = 0.25
A2 = 0.5
B2 = 0.5


def modulate(u):
    """Return the bitstream v[n] (+1 or -1) of the ideal loop for the input u[n].

    Both integrators delay, and the comparator gives v = +1 for y2 >= 0. The
    integrators start at zero, so the first bit is +1.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1:
        raise ValueError("input must be a one-dimensional sequence")
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds a value that is not finite")

    v = np.empty(len(u), dtype=np.int8)
    y1 = 0.0
    y2 = 0.0
    for n, u_n in enumerate(u.tolist()):
        # decide, then integrate
        v_n = 1 if y2 >= 0.0 else -1
        v[n] = v_n
        y1, y2 = y1 + A1 * (u_n - v_n), y2 + A2 * (y1 - B2 * v_n)
    return v


def coherent_sine(count, tone_bin, amplitude, phase=0.0, settle=0):
    """Return A sin(2 pi k n / N + phase) for n = 0 .. settle + N - 1.

    N is the record length (count) and k the tone bin, so the sine makes
    exactly k cycles in the last N points. The phase is in radians and refers
    to n = 0, the start of the settling cycles.
    """
    if count < 1 or settle < 0:
        raise ValueError("count must be positive and settle must not be negative")
    n = np.arange(settle + count)
    return amplitude * np.sin(2.0 * math.pi * tone_bin * n / count + phase)


def record(count, tone_bin, amplitude, phase=0.0, settle=0):
    """Return the N-bit record of the ideal loop after the settling cycles."""
    u = coherent_sine(count, tone_bin, amplitude, phase, settle)
    return modulate(u)[settle:]
