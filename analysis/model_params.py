"""Model parameters from block simulations"""

import math

BOLTZMANN = 1.380649e-23
REFERENCE_V = 0.8          # differential full scale
PERIOD_S = 625e-9
OSR = 100                  # 8 kHz band at 1.6 MHz
LEAK_SWING_V = 0.35        # leak bench output range about 0.9 V
GAIN_LEVELS = 7            # amp_dc output levels 0.6 to 1.2 V
SAMPLE_LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)
LEVEL_TOLERANCE = 0.02


class ParameterError(ValueError):
    """A block run that cannot give a model parameter."""


def first(values, name, count=1):
    """Return the first count values printed under name, or raise."""
    found = values.get(name, [])
    if len(found) < count:
        raise ParameterError(f"{name}: {len(found)} values printed, {count} needed")
    for value in found[:count]:
        if not math.isfinite(value):
            raise ParameterError(f"{name}: value {value} is not finite")
    return found[:count]


def gain_tables(values):
    """Return {'gain1_p0': linear gain, ...} from amp_dc's gain_curve_db, amp1 p, amp1 n, amp2 p, amp2 n."""
    curve = first(values, "gain_curve_db", 4 * GAIN_LEVELS)
    params = {}
    for table, name in enumerate(("gain1_p", "gain1_n", "gain2_p", "gain2_n")):
        for level in range(GAIN_LEVELS):
            params[f"{name}{level}"] = 10.0 ** (curve[table * GAIN_LEVELS + level] / 20.0)
    return params


def sample_tables(values):
    """Return {'sample_p0': error, ...} in full-scale units, by level and by the reference before it.

    sample_p holds the error after vrefp on the p plate (decision 1), sample_n after vrefn.
    Every level must be seen after both references.
    """
    misses = values.get("sample_miss_pct", [])
    levels = values.get("sample_level", [])
    afters = values.get("sample_after_v", [])
    if not misses or not (len(misses) == len(levels) == len(afters)):
        raise ParameterError(f"sample: {len(misses)} errors, {len(levels)} levels, {len(afters)} references")
    params = {}
    for miss, level, after in zip(misses, levels, afters):
        index = min(range(len(SAMPLE_LEVELS)), key=lambda k: abs(SAMPLE_LEVELS[k] - level))
        if abs(SAMPLE_LEVELS[index] - level) > LEVEL_TOLERANCE:
            raise ParameterError(f"sample: level {level} is none of {SAMPLE_LEVELS}")
        side = "p" if after > 0.9 else "n"
        params[f"sample_{side}{index}"] = miss / 100.0
    missing = [f"sample_{side}{k}" for side in "pn" for k in range(len(SAMPLE_LEVELS))
               if f"sample_{side}{k}" not in params]
    if missing:
        raise ParameterError(f"sample: no run for {', '.join(missing)}")
    return params


def settle_error(values):
    """Return the share of a step left at the phi2e close (positive when short of the final value)."""
    return -first(values, "settle_window_ppm")[0] * 1e-6


def integrator_gain(values, gain, node):
    """Return a1 from the settled full-scale step (u - v = 2) of the settle run.

    The step holds the amplifier's finite-gain loss (1 + (1 + node)/gain), which the model
    applies itself, and the capacitance that the amplifier and wiring add across Cf1, which it
    does not know from the capacitor values.
    """
    step = first(values, "settle_step_v")[0] / REFERENCE_V
    if not 0.0 < step < 2.0 or gain <= 1.0:
        raise ParameterError(f"settle: a step of {step} of the reference, or a gain of {gain}, is no integrator")
    return step / 2.0 * (1.0 + (1.0 + node) / gain)


def leak_per_cycle(values, cf1):
    """Return the share of y1 lost a cycle, the largest leak taken as a conductance toward 0.9 V."""
    current = max(first(values, "leak_na", 2)) * 1e-9
    return current / LEAK_SWING_V * PERIOD_S / cf1


def offset_fs(values):
    """Return the input-referred offset in full-scale units."""
    return first(values, "offset_mv")[0] * 1e-3 / REFERENCE_V


def noise_terms(temp_c, inband_v, output_v, cs1, ccm1, a1):
    """Return (kT/C, amplifier in-band, loop wideband) variances a sample, in V^2 differential at the input.

    kT/C is that of the sampling phase, 2kT/Cs1 with both Ccm of an input added. The in-band
    amplifier noise is spread as white noise with the same in-band power, and carries the
    trip-point factor (Cs1 + 2 Ccm)/Cs1. The wideband part is the first integrator's output noise
    in its integration-phase loop (amplifier and switches), held on Cf1 at the end of the phase
    and referred back to the input by a1, so it takes the place of the integration phase's kT/C.
    """
    if inband_v < 0 or output_v < 0:
        raise ParameterError("noise: a negative noise figure")
    kelvin = temp_c + 273.15
    ktc = 2.0 * BOLTZMANN * kelvin / cs1 * (1.0 + 2.0 * ccm1 / cs1)
    trip = (cs1 + 2.0 * ccm1) / cs1
    inband = (inband_v * trip) ** 2 * OSR
    wideband = (output_v / a1) ** 2
    return ktc, inband, wideband


def noise_fs(terms):
    """Return the input-referred noise a sample in full-scale units, from the variance terms."""
    return math.sqrt(sum(terms)) / REFERENCE_V


def noise_snr_db(sigma_fs, amplitude=0.5):
    """Return the SNR of a sine of the given amplitude against the in-band part of the noise."""
    if sigma_fs <= 0:
        raise ParameterError("noise: no noise to compare")
    return 10.0 * math.log10(amplitude ** 2 / 2.0 / (sigma_fs ** 2 / OSR))


def write(params, path):
    """Write the parameters as 'name value' lines, in a fixed order."""
    with open(path, "w") as out:
        for name in sorted(params):
            out.write(f"{name} {params[name]:.12e}\n")


def read(path):
    """Return the parameters that write() put in a file; raise on any other line."""
    params = {}
    for number, line in enumerate(open(path).read().splitlines(), start=1):
        fields = line.split()
        try:
            name, value = fields
            params[name] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a 'name value' line") from None
    if not params:
        raise ParameterError(f"{path}: no parameters")
    return params
