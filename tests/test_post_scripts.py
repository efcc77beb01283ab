"""Modulator post script tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import ideal_loop, spectrum

ROOT = Path(__file__).resolve().parent.parent
SINE_POST = ROOT / "benches" / "mod_sine_post.py"
DC_POST = ROOT / "benches" / "mod_dc_post.py"
FS = 1.6e6
FIGURE = re.compile(r"^[a-z_]+ = -?\d+\.?\d*$")


def run(script, folder, *args, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(script), *args], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr, end="")
    return result


def figures(result):
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def sine_bits(tone_bin=3, phase=0.0, count=2048, settle=64):
    u = ideal_loop.coherent_sine(count, tone_bin, 0.5, phase, settle)
    return ideal_loop.modulate(u)


def dc_bits(u, cycles=300):
    return ideal_loop.modulate(np.full(cycles, u))


def test_sine_matches_ideal_loop(bits_file, tmp_path):
    bits_file(sine_bits())
    result = run(SINE_POST, tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0].startswith("sndr_db = ")
    values = figures(result)
    assert set(values) == {"sndr_db", "sndr_ideal_db", "cycles"}
    assert values["cycles"] == 2048
    assert values["sndr_db"] == values["sndr_ideal_db"]
    expected = spectrum.sndr_db(ideal_loop.record(2048, 3, 0.5, 0.0, settle=64), 3, FS)
    assert values["sndr_ideal_db"] == pytest.approx(expected, abs=0.005)


def test_sine_options_reach_ideal_loop(bits_file, tmp_path):
    path = bits_file(sine_bits(tone_bin=5, phase=math.pi / 4), name="run.txt")
    result = run(SINE_POST, tmp_path, str(path), "--tone-bin", "5", "--phase-deg", "90")
    assert result.returncode == 0
    values = figures(result)
    measured = spectrum.sndr_db(ideal_loop.record(2048, 5, 0.5, math.pi / 4, settle=64), 5, FS)
    ideal = spectrum.sndr_db(ideal_loop.record(2048, 5, 0.5, math.pi / 2, settle=64), 5, FS)
    assert abs(measured - ideal) > 0.5
    assert values["sndr_db"] == pytest.approx(measured, abs=0.005)
    assert values["sndr_ideal_db"] == pytest.approx(ideal, abs=0.005)


def test_sine_settling_follows_t0(bits_file, tmp_path):
    bits_file(sine_bits(settle=100))
    t0_ns = str(100 * 625 + 312.5)
    result = run(SINE_POST, tmp_path, "--t0-ns", t0_ns)
    assert result.returncode == 0
    values = figures(result)
    expected = spectrum.sndr_db(ideal_loop.record(2048, 3, 0.5, 0.0, settle=100), 3, FS)
    assert values["sndr_db"] == pytest.approx(expected, abs=0.005)
    assert values["sndr_ideal_db"] == values["sndr_db"]


def test_dc_density(bits_file, tmp_path):
    bits = dc_bits(0.25)
    bits_file(bits)
    result = run(DC_POST, tmp_path)
    assert result.returncode == 0
    values = figures(result)
    assert set(values) == {"density"}
    assert values["density"] == pytest.approx(spectrum.density(bits[32:288]), abs=5e-5)
    assert values["density"] == pytest.approx(0.625, abs=0.0105)
    assert re.fullmatch(r"density = 0\.\d{4}\n", result.stdout)


def test_dc_density_sign(bits_file, tmp_path):
    bits_file(-dc_bits(0.25))
    result = run(DC_POST, tmp_path)
    assert result.returncode == 0
    assert figures(result)["density"] == pytest.approx(0.375, abs=0.0105)


def test_dc_vdd_option(bits_file, tmp_path):
    bits_file(dc_bits(0.25), vdd=1.2)
    assert run(DC_POST, tmp_path, vdd="1.8").returncode != 0
    assert run(DC_POST, tmp_path, vdd="1.2").returncode == 0
    result = run(DC_POST, tmp_path, "--vdd", "1.2", vdd="1.8")
    assert result.returncode == 0
    assert figures(result)["density"] == pytest.approx(0.625, abs=0.0105)


@pytest.mark.parametrize("script", [SINE_POST, DC_POST])
def test_missing_file_fails(script, tmp_path):
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "bits.txt" in result.stderr


@pytest.mark.parametrize("script", [SINE_POST, DC_POST])
def test_garbled_file_fails(script, bits_file, tmp_path):
    path = bits_file(sine_bits())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "bits.txt:501" in result.stderr


@pytest.mark.parametrize("script", [SINE_POST, DC_POST])
def test_reversed_time_fails(script, wrdata_file, tmp_path):
    time = np.linspace(0.0, 1.5e-3, 3000)
    time[1000], time[1001] = time[1001], time[1000]
    wrdata_file(time, np.full(3000, 1.8), name="bits.txt")
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("script", [SINE_POST, DC_POST])
def test_undecided_level_fails(script, wrdata_file, tmp_path):
    time = np.linspace(0.0, 1.5e-3, 3000)
    value = np.full(3000, 1.8)
    value[time > 1.0e-4] = 0.9
    wrdata_file(time, value, name="bits.txt")
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "undecided" in result.stderr


@pytest.mark.parametrize("script", [SINE_POST, DC_POST])
def test_short_record_fails(script, bits_file, tmp_path):
    bits_file(sine_bits(count=128, settle=0))
    result = run(script, tmp_path, "--count", "2048" if script == SINE_POST else "256")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "leave the record" in result.stderr


@pytest.mark.parametrize("script", [SINE_POST, DC_POST])
def test_missing_vdd_fails(script, bits_file, tmp_path):
    bits_file(sine_bits())
    result = run(script, tmp_path, vdd=None)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_VDD" in result.stderr


def test_tone_outside_band_fails(bits_file, tmp_path):
    bits_file(sine_bits())
    result = run(SINE_POST, tmp_path, "--tone-bin", "12")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tone bin" in result.stderr
