"""Spectrum and density tests"""

import math

import numpy as np
import pytest

from analysis import ideal_loop, spectrum

FS = 1.6e6


def square(count, tone_bin):
    """Return a +-1 square wave with tone_bin whole periods in the record."""
    period = count // tone_bin
    return np.where(np.arange(count) % period < period // 2, 1, -1)


def test_square_wave_third_harmonic():
    # A sampled square wave of P points per period has odd harmonics of
    # amplitude proportional to 1 / sin(pi m / P). With the band holding the
    # third harmonic alone, SNDR is the ratio of the first two.
    count, tone_bin = 2048, 2
    period = count // tone_bin
    expected = 20.0 * math.log10(math.sin(3 * math.pi / period) / math.sin(math.pi / period))
    assert expected == pytest.approx(9.54, abs=0.01)
    assert spectrum.sndr_db(square(count, tone_bin), tone_bin, FS, band_hz=7000.0) == pytest.approx(expected, abs=1e-6)


def test_sndr_ignores_polarity():
    bits = square(2048, 2)
    assert spectrum.sndr_db(-bits, 2, FS, 7000.0) == pytest.approx(spectrum.sndr_db(bits, 2, FS, 7000.0))


def test_hann_is_three_bins_wide():
    count, tone_bin = 2048, 5
    tone = np.exp(2j * math.pi * tone_bin * np.arange(count) / count)
    power = np.abs(np.fft.fft(tone * spectrum.hann(count))) ** 2
    assert power[tone_bin] == pytest.approx((count / 2) ** 2)
    assert power[tone_bin - 1] == pytest.approx((count / 4) ** 2)
    assert power[tone_bin + 1] == pytest.approx((count / 4) ** 2)
    rest = np.delete(power, [tone_bin - 1, tone_bin, tone_bin + 1])
    assert rest.max() < 1e-18 * power[tone_bin]


@pytest.mark.parametrize("count, edge", [(2048, 10), (4096, 20), (65536, 327), (2000, 10)])
def test_band_edge_bin(count, edge):
    assert spectrum.band_edge_bin(count, FS, 8000.0) == edge


@pytest.mark.parametrize("pattern, expected", [
    ([1, 1, 1, -1], 0.75),
    ([-1, -1, -1, 1], 0.25),
    ([1, -1, 1, 1, -1, -1, -1, -1], 0.375),
])
def test_density_of_pattern(pattern, expected):
    assert spectrum.density(pattern) == expected


@pytest.mark.parametrize("bits", [[1, 0, 1, 0], [1.0, -0.5], [], [[1, -1], [1, -1]]])
def test_density_rejects_non_binary(bits):
    with pytest.raises(ValueError):
        spectrum.density(bits)


@pytest.mark.parametrize("tone_bin", [0, 10, 11, -3, 2.5])
def test_tone_outside_band_fails(tone_bin):
    with pytest.raises(ValueError, match="tone bin"):
        spectrum.sndr_db(square(2048, 2), tone_bin, FS)


def test_short_record_fails():
    with pytest.raises(ValueError, match="resolves no bin"):
        spectrum.sndr_db(square(256, 1), 1, FS)


def test_band_beyond_nyquist_fails():
    with pytest.raises(ValueError, match="band edge"):
        spectrum.sndr_db(square(2048, 2), 2, FS, band_hz=FS)


def test_non_binary_sndr_fails():
    bits = square(2048, 2).astype(float)
    bits[100] = 0.0
    with pytest.raises(ValueError, match="other than"):
        spectrum.sndr_db(bits, 2, FS)


def test_repeating_bitstream_fails():
    # Bin 8 at phase pi/2 locks the ideal loop into a 256-cycle pattern, so
    # every in-band bin other than the tone's holds nothing but rounding.
    bits = ideal_loop.record(2048, 8, 0.5, math.pi / 2, settle=64)
    with pytest.raises(ValueError, match="no noise"):
        spectrum.sndr_db(bits, 8, FS)


def test_band_power_known_answers():
    # periodic Hann: a sine of amplitude A puts A N/4 in its bin and A N/8 in each neighbour
    count = 2048
    points = np.arange(count)
    tone = 0.5 * np.sin(2.0 * math.pi * 3 * points / count + 0.7)
    stray = 0.01 * np.sin(2.0 * math.pi * 7 * points / count)
    signal, noise, dc = spectrum.band_power(tone + stray + 0.02, 3, FS)
    assert signal == pytest.approx(0.5 ** 2 * count ** 2 * 3 / 32, rel=1e-9)
    assert noise == pytest.approx(0.01 ** 2 * count ** 2 * 3 / 32, rel=1e-9)
    assert dc == pytest.approx(0.02 ** 2 * count ** 2 * 5 / 16, rel=1e-9)


@pytest.mark.parametrize("values", [[], [[0.1, 0.2]] * 2048, [math.nan] * 2048])
def test_band_power_refuses_bad_records(values):
    with pytest.raises(ValueError):
        spectrum.band_power(values, 3, FS)
