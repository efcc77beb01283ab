"""Model against transistors on a sine record, one step a cycle"""

import math

import numpy as np

from analysis import agreement, spectrum
from analysis.model_params import REFERENCE_V

# States are read 306.25 ns into each cycle, near the end of phi1. y1 has recovered from
# the phase switching there and Cs2 samples it, so it is the state that the next
# integration starts from and the one that the last integration ended at.
READ_AT = 0.49
LEAD_MAX = 20e-9           # latest read before phi1e falls
DECISION_LEAD = 1e-9       # y2 read this far ahead of phi1e's rise
HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2


def crossings(time, value, level):
    """Return (rising, falling) instants at which value crosses level, interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    instants = time[index] + share * (time[index + 1] - time[index])
    return instants[above[index + 1]], instants[~above[index + 1]]


def check_instants(path, instants, vdd):
    """Return the time from each instant to the next fall of phi1e, from a wrdata file of phi1e, phi2e.

    Every instant must lie in phi1 with phi2e low, so that it follows the end of one
    integration and precedes the start of the next, and at most LEAD_MAX before phi1e falls.
    """
    data = agreement.read_table(path, 2)
    time, phi1e, phi2e = data[:, 0], data[:, 1], data[:, 3]
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"{path}: read instants leave the record")

    # phase levels at the instants
    high = np.interp(instants, time, phi1e) > HIGH_FRACTION * vdd
    low = np.interp(instants, time, phi2e) < LOW_FRACTION * vdd
    if not np.all(high & low):
        first = int(np.argmax(~(high & low)))
        raise ValueError(f"{path}: at {instants[first]:.9g} s phi1e is not high or phi2e is not low")

    # next phi1e fall, and no phi2e rise before it
    _, phi1e_falls = crossings(time, phi1e, 0.5 * vdd)
    phi2e_rises, _ = crossings(time, phi2e, 0.5 * vdd)
    following = np.searchsorted(phi1e_falls, instants)
    if np.any(following >= len(phi1e_falls)):
        raise ValueError(f"{path}: phi1e does not fall after the last read instant")
    leads = phi1e_falls[following] - instants
    if np.any(leads > LEAD_MAX):
        first = int(np.argmax(leads > LEAD_MAX))
        raise ValueError(f"{path}: the read at {instants[first]:.9g} s lies {leads[first] * 1e9:.1f} ns "
                         f"before phi1e falls, more than {LEAD_MAX * 1e9:.0f} ns")
    rises = np.searchsorted(phi2e_rises, instants)
    if np.any((rises < len(phi2e_rises)) & (phi2e_rises[np.minimum(rises, len(phi2e_rises) - 1)]
                                             < phi1e_falls[following])):
        raise ValueError(f"{path}: phi2e rises before phi1e falls")
    return leads


def before_phi1(path, instants, vdd, lead=DECISION_LEAD):
    """Return, for each instant, the instant lead ahead of the last rise of phi1e before it.

    There the second integrator holds and the comparator has not started, so y2 is what it decides on.
    """
    data = agreement.read_table(path, 2)
    rises, _ = crossings(data[:, 0], data[:, 1], 0.5 * vdd)
    instants = np.asarray(instants, dtype=float)
    index = np.searchsorted(rises, instants) - 1
    if instants.size == 0 or np.any(index < 0):
        raise ValueError(f"{path}: phi1e does not rise before every instant")
    return rises[index] - lead


def step_error(model_y1, transistor_y1, a1):
    """Return the model's next y1 less the transistors', divided by a1: an input-referred error a cycle."""
    model_y1 = np.asarray(model_y1, dtype=float)
    transistor_y1 = np.asarray(transistor_y1, dtype=float)
    if model_y1.shape != transistor_y1.shape or model_y1.ndim != 1 or model_y1.size == 0:
        raise ValueError(f"state records of {model_y1.shape} and {transistor_y1.shape} do not match")
    if not (np.all(np.isfinite(model_y1)) and np.all(np.isfinite(transistor_y1))):
        raise ValueError("a state is not finite")
    if not 0.0 < a1 < 1.0:
        raise ValueError(f"a1 of {a1} is no integrator gain")
    return (model_y1 - transistor_y1) / a1


def full_scale_power(count, tone_bin, fs, band_hz):
    """Return the windowed power of a full-scale sine in the tone's bins, the 0 dBFS reference."""
    sine = np.sin(2.0 * math.pi * tone_bin * np.arange(count) / count)
    return spectrum.band_power(sine, tone_bin, fs, band_hz)[0]


def margin(error, bits, tone_bin, fs, band_hz=8000.0):
    """Return the in-band figures of a step-error record against the bitstream of the same cycles.

    The margin is the bitstream's in-band noise and distortion (the SNDR's noise bins) over
    the error's power in the same bins, in dB. The error's power in the tone's and DC bins
    is returned beside it, in dBFS like the others.
    """
    bits = spectrum.binary(bits)
    error = np.asarray(error, dtype=float)
    if error.shape != bits.shape:
        raise ValueError(f"an error record of {error.shape} against a bitstream of {bits.shape}")
    _, noise, _ = spectrum.band_power(bits, tone_bin, fs, band_hz)
    error_signal, error_noise, error_dc = spectrum.band_power(error, tone_bin, fs, band_hz)
    if error_noise <= 0.0:
        raise ValueError("the step error has no in-band power: the model's states equal the transistors'")
    reference = full_scale_power(len(bits), tone_bin, fs, band_hz)

    def dbfs(power):
        return 10.0 * math.log10(power / reference) if power > 0.0 else -math.inf

    return {
        "margin_db": 10.0 * math.log10(noise / error_noise),
        "noise_dbfs": dbfs(noise),
        "error_dbfs": dbfs(error_noise),
        "error_tone_dbfs": dbfs(error_signal),
        "error_dc_dbfs": dbfs(error_dc),
    }
