"""Bitstream spectrum and density"""

import math

import numpy as np

# Hann leaks a coherent tone into its two neighbours and DC into bin 1
SIGNAL_HALF_WIDTH = 1
DC_BINS = 2

# in-band noise below this is rounding, not a measurement
NOISE_FLOOR_DB = -200.0


def binary(bits):
    """Return bits as an array of +1 and -1, or raise if any other value occurs."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError("bitstream must be a non-empty one-dimensional sequence")
    if not np.all((bits == 1) | (bits == -1)):
        raise ValueError("bitstream holds a value other than +1 and -1")
    return bits.astype(float)


def density(bits):
    """Return the fraction of bits that are +1."""
    bits = binary(bits)
    return float(np.count_nonzero(bits > 0)) / len(bits)


def hann(count):
    """Return the periodic Hann window, whose DFT is exactly three bins wide."""
    n = np.arange(count)
    return 0.5 - 0.5 * np.cos(2.0 * math.pi * n / count)


def band_edge_bin(count, fs, band_hz):
    """Return the highest bin at or below the band edge."""
    if not 0.0 < band_hz < fs / 2.0:
        raise ValueError(f"band edge {band_hz} Hz must lie between 0 and fs/2")
    return int(math.floor(band_hz * count / fs * (1.0 + 1e-12)))


def band_power(values, tone_bin, fs, band_hz=8000.0):
    """Return the Hann-windowed in-band power of a record as (signal, noise, dc).

    Signal is the tone bin and its two neighbours, noise every other bin from
    bin 2 up to the band edge, and dc bins 0 and 1 where they are not signal.
    Powers are |DFT|^2 sums of the windowed record, so two records of one
    length compare directly.
    """
    if int(tone_bin) != tone_bin:
        raise ValueError(f"tone bin {tone_bin} is not an integer")
    tone_bin = int(tone_bin)
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError("record must be a non-empty one-dimensional sequence")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds a value that is not finite")
    count = len(values)
    last = band_edge_bin(count, fs, band_hz)

    # check the tone against the band
    if last < DC_BINS:
        raise ValueError(f"a record of {count} samples resolves no bin of the band")
    if not 1 <= tone_bin <= last - SIGNAL_HALF_WIDTH:
        raise ValueError(f"tone bin {tone_bin} and its neighbours do not fit in bins 1 .. {last}")

    # split the band into signal, noise and dc bins
    power = np.abs(np.fft.rfft(values * hann(count))) ** 2
    signal_bins = np.arange(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    noise_bins = np.setdiff1d(np.arange(DC_BINS, last + 1), signal_bins)
    dc_bins = np.setdiff1d(np.arange(DC_BINS), signal_bins)
    if len(noise_bins) == 0:
        raise ValueError(f"a record of {count} samples leaves no noise bin in the band")
    return float(power[signal_bins].sum()), float(power[noise_bins].sum()), float(power[dc_bins].sum())


def sndr_db(bits, tone_bin, fs, band_hz=8000.0):
    """Return the in-band SNDR in dB of a +-1 bitstream carrying a coherent tone.

    The record is Hann-windowed. Signal is the tone bin and its two
    neighbours. Noise and distortion are every other bin from bin 2 (above
    the leakage of DC) up to the band edge. For tone bin 1 the signal bins
    take in DC as well.
    """
    if int(tone_bin) != tone_bin:
        raise ValueError(f"tone bin {tone_bin} is not an integer")
    signal, noise, _ = band_power(binary(bits), tone_bin, fs, band_hz)

    # reject a bitstream whose in-band noise is only rounding
    if noise <= signal * 10.0 ** (NOISE_FLOOR_DB / 10.0):
        raise ValueError(
            f"tone bin {tone_bin} leaves no noise in the band, because the bitstream repeats "
            "in step with the tone (choose a tone bin that shares no factor with the record length)"
        )
    return 10.0 * math.log10(signal / noise)
