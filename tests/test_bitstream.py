"""Bitstream capture tests"""

import numpy as np
import pytest

from analysis import bitstream

VDD = 1.8
PERIOD = 625e-9
T0 = 312.5e-9


def test_reads_first_pair(bits_file):
    path = bits_file([1, -1, -1, 1], pairs=3)
    time, value = bitstream.read_wrdata(path)
    assert time[0] == 0.0
    assert value[0] == pytest.approx(VDD)
    assert time[-1] == pytest.approx(4 * PERIOD)
    assert np.all(np.diff(time) > 0)


def test_samples_pattern(bits_file):
    pattern = [1, -1, -1, 1, 1, 1, -1, 1]
    path = bits_file(pattern)
    bits = bitstream.read_bits(path, T0, PERIOD, len(pattern), VDD)
    assert bits.tolist() == pattern


def test_samples_inverted_pattern(bits_file):
    pattern = [1, 1, 1, -1]
    path = bits_file([-bit for bit in pattern])
    bits = bitstream.read_bits(path, T0, PERIOD, 4, VDD)
    assert bits.tolist() == [-1, -1, -1, 1]


def test_skips_cycles(bits_file):
    path = bits_file([1, 1, -1, 1, -1, -1])
    bits = bitstream.read_bits(path, 2 * PERIOD + T0, PERIOD, 3, VDD)
    assert bits.tolist() == [-1, 1, -1]


def test_levels_scale_with_vdd():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    value = np.array([1.40, 1.40, 0.30, 0.30])
    bits = bitstream.sample(time, value, 0.5e-6, 2e-6, 2, 1.62)
    assert bits.tolist() == [1, -1]


def test_decides_just_outside_the_undecided_band():
    time = np.array([0.0, 1.0])
    value = np.array([0.35, 1.45])
    assert bitstream.sample(time, value, 0.0, 1.0, 2, VDD).tolist() == [-1, 1]


@pytest.mark.parametrize("level", [0.37, 0.9, 1.43])
def test_undecided_level_fails(level):
    time = np.array([0.0, 1.0])
    value = np.array([level, level])
    with pytest.raises(ValueError, match="undecided"):
        bitstream.sample(time, value, 0.5, 0.1, 1, VDD)


def test_interpolates_inside_an_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, VDD, VDD])
    assert bitstream.sample(time, value, 1.1, 1.5, 2, VDD).tolist() == [-1, 1]
    with pytest.raises(ValueError, match="undecided"):
        bitstream.sample(time, value, 1.5, 1.0, 1, VDD)


def test_instant_before_record_fails(bits_file):
    path = bits_file([1, -1, 1])
    with pytest.raises(ValueError, match="leave the record"):
        bitstream.read_bits(path, -1e-9, PERIOD, 2, VDD)


def test_instant_after_record_fails(bits_file):
    path = bits_file([1, -1, 1])
    with pytest.raises(ValueError, match="leave the record"):
        bitstream.read_bits(path, T0, PERIOD, 4, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bitstream.read_wrdata(tmp_path / "bits.txt")


@pytest.mark.parametrize("text", ["", "\n \n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="no data"):
        bitstream.read_wrdata(path)


@pytest.mark.parametrize("line", [
    " 1.0e-09  1.8e+00 x",
    " 1.0e-09  1.8e+0O ",
    " time  v(bit) ",
    " 1.0e-09 ",
    " 1.0e-09  1.8e+00  1.0e-09 ",
    " 1.0e-09  nan ",
    " 1.0e-09  1.8e+00  1.0e-09  1.8e+00 ",
])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "bits.txt"
    path.write_text(" 0.0e+00  0.0e+00 \n" + line + "\n 2.0e-09  1.8e+00 \n")
    with pytest.raises(ValueError, match="bits.txt:2"):
        bitstream.read_wrdata(path)


@pytest.mark.parametrize("second", [1.0e-9, 0.5e-9])
def test_time_not_increasing_fails(wrdata_file, second):
    path = wrdata_file([0.0, 1.0e-9, second, 3.0e-9], [0.0, 0.0, 1.8, 1.8])
    with pytest.raises(ValueError, match="does not exceed"):
        bitstream.read_wrdata(path)
