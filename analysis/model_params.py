"""Model parameters from block simulations"""

import math

BOLTZMANN = 1.380649e-23
REFERENCE_V = 0.8          # differential full scale
PERIOD_S = 625e-9
OSR = 100                  # 8 kHz band at 1.6 MHz
LEAK_SWING_V = 0.35        # leak bench output range about 0.9 V
GAIN_LEVELS = 17           # amp_dc output levels over the span of gain 1 and more
SIDES = ("1_p", "1_n", "2_p", "2_n")
SAMPLE_LEVELS = (-1.0, -0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5, 1.0)
SETTLE_SIZES = (0.25, 0.5, 1.0, 2.0)   # u - v of the settle run's steps
TRACK_LEVELS = tuple(-0.875 + 0.125 * k for k in range(15))   # inside the sample_track ramp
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
    """Return the gain tables and rails of amp1 p, amp1 n, amp2 p and amp2 n from amp_dc.

    Each side gives its rails (rail1_p_low, rail1_p_high in V, where its output stops), the
    span of output over which its gain is 1 or more (span1_p_low, span1_p_high), and its
    linear gain at GAIN_LEVELS output levels spaced evenly over that span (gain1_p0, ...).
    """
    curve = first(values, "gain_curve_db", len(SIDES) * GAIN_LEVELS)
    names = ("rail_low_v", "span_low_v", "span_high_v", "rail_high_v")
    levels = [first(values, name, len(SIDES)) for name in names]
    params = {}
    for table, side in enumerate(SIDES):
        rail_low, span_low, span_high, rail_high = (level[table] for level in levels)
        if not 0.0 <= rail_low <= span_low < 0.9 < span_high <= rail_high:
            raise ParameterError(f"amp_dc: rails {rail_low}, {rail_high} V and gain span {span_low}, {span_high} V "
                                 "are out of order")
        params[f"rail{side}_low"], params[f"rail{side}_high"] = rail_low, rail_high
        params[f"span{side}_low"], params[f"span{side}_high"] = span_low, span_high
        for level in range(GAIN_LEVELS):
            params[f"gain{side}{level}"] = 10.0 ** (curve[table * GAIN_LEVELS + level] / 20.0)
    return params


def sample_tables(values):
    """Return {'sample_p0': error, ...} in full-scale units, by level and by the reference before it.

    The errors are the sample bench's held readings (the plate difference as phi1e opens).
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


def interpolate(levels, readings, at):
    """Return the reading at a level, linear between the two nearest levels on either side.

    A level up to LEVEL_TOLERANCE beyond the last reading takes that reading.
    """
    pairs = sorted(zip(levels, readings))
    if pairs and 0.0 < pairs[0][0] - at <= LEVEL_TOLERANCE:
        return pairs[0][1]
    if pairs and 0.0 < at - pairs[-1][0] <= LEVEL_TOLERANCE:
        return pairs[-1][1]
    for (low, below), (high, above) in zip(pairs, pairs[1:]):
        if low <= at <= high and high > low:
            return below + (at - low) / (high - low) * (above - below)
    raise ParameterError(f"sample_track: level {at} lies outside the ramp's readings")


def track_tables(values):
    """Return the tracking lag of Cs1's plates, in clock cycles, by input level (track_0, ...).

    The sample_track run reads the held error on a rising and then a falling ramp. At one
    level the two readings differ by twice the lag times the ramp's slope, while the error
    that the level and the previous reference leave is common to both.
    """
    levels = values.get("sample_track_level", [])
    misses = values.get("sample_track_miss_pct", [])
    if len(levels) != len(misses) or len(levels) < 8:
        raise ParameterError(f"sample_track: {len(levels)} levels and {len(misses)} errors")
    if not all(math.isfinite(value) for value in levels + misses):
        raise ParameterError("sample_track: a reading is not finite")
    turn = max(range(len(levels)), key=lambda index: levels[index])
    rising, falling = slice(0, turn), slice(turn + 1, len(levels))
    steps = [b - a for a, b in zip(levels[rising], levels[1:turn])]
    steps += [a - b for a, b in zip(levels[falling], levels[turn + 2:])]
    if not steps or min(steps) <= 0.0:
        raise ParameterError("sample_track: the levels do not rise to one turn and fall after it")
    slope = sum(steps) / len(steps)
    params = {}
    for index, level in enumerate(TRACK_LEVELS):
        up = interpolate(levels[rising], misses[rising], level)
        down = interpolate(levels[falling], misses[falling], level)
        params[f"track_{index}"] = (down - up) * 1e-2 / (2.0 * slope)
    return params


def settle_tables(values):
    """Return the share of each step left when phi2e opens, by step size (settle1_0, ...).

    Every step is settle_size_ppm beside its signed size u - v, read at the opening of a
    normal phase. Each size comes once with each sign, and the table holds the mean of the two,
    because the model applies one share to either sign. The share is positive when the output
    falls short of its final value.
    """
    shares = {}
    sizes, ppms = values.get("settle_size", []), values.get("settle_size_ppm", [])
    if len(sizes) != len(ppms):
        raise ParameterError(f"settle: {len(sizes)} step sizes and {len(ppms)} errors")
    for size, ppm in zip(sizes, ppms):
        if not math.isfinite(ppm) or not math.isfinite(size):
            raise ParameterError(f"settle: error {ppm} at a step of {size}")
        signs = shares.setdefault(round(abs(size), 3), {})
        sign = 1 if size > 0 else -1
        if sign in signs:
            raise ParameterError(f"settle: a step of {size} printed twice")
        signs[sign] = -ppm * 1e-6
    missing = [size for size in SETTLE_SIZES if len(shares.get(size, {})) != 2]
    if missing or len(shares) != len(SETTLE_SIZES):
        raise ParameterError(f"settle: steps {sorted(shares)} printed, {list(SETTLE_SIZES)} of each sign expected")
    return {f"settle1_{index}": (shares[size][1] + shares[size][-1]) / 2.0
            for index, size in enumerate(SETTLE_SIZES)}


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
    """Return the share of y1 lost a cycle, the largest leak taken as a conductance toward 0.9 V.

    The leak run's DC points converge only through gmin stepping, so its figure holds the
    simulator's gmin currents and is an upper bound. So is the share returned.
    """
    current = max(first(values, "leak_na", 2)) * 1e-9
    return current / LEAK_SWING_V * PERIOD_S / cf1


def offset_fs(values):
    """Return the input-referred offset in full-scale units."""
    return first(values, "offset_mv")[0] * 1e-3 / REFERENCE_V


def noise_terms(temp_c, inband_v, node_v, cs1, ccm1):
    """Return (kT/C, amplifier in-band, loop wideband) variances a sample, in V^2 differential at the input.

    These are estimates from .noise and kT/C. kT/C is that of the sampling phase, 2kT/Cs1 with
    both Ccm of an input added. The in-band amplifier noise is spread as white noise with the
    same in-band power. The wideband part is the summing node's noise in the integration-phase
    loop (amplifier and switches, node_v over the loop's band). When phi2e opens, only the charge
    that Cs1 and the two Ccm top plates carry away, (Cs1 + 2 Ccm) v_x, stays in the integrator,
    so the node's noise is referred to the input by (Cs1 + 2 Ccm)/Cs1, as is the in-band part.
    """
    if inband_v < 0 or node_v < 0:
        raise ParameterError("noise: a negative noise figure")
    kelvin = temp_c + 273.15
    ktc = 2.0 * BOLTZMANN * kelvin / cs1 * (1.0 + 2.0 * ccm1 / cs1)
    trip = (cs1 + 2.0 * ccm1) / cs1
    inband = (inband_v * trip) ** 2 * OSR
    wideband = (node_v * trip) ** 2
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
