"""Model check measurement tests"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import agreement, ideal_loop, model_check, spectrum

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = importlib.util.spec_from_file_location("model_check_script", ROOT / "model" / "model_check.py")
check = importlib.util.module_from_spec(SCRIPT)
SCRIPT.loader.exec_module(check)
FS = 1.6e6
PERIOD = 625e-9
COUNT = 2048
TONE_BIN = 3
A1 = 0.2487


def loop_bits():
    return ideal_loop.record(COUNT, TONE_BIN, 0.5, math.radians(45.0), 64)


def sine(tone_bin, amplitude):
    return amplitude * np.sin(2.0 * math.pi * tone_bin * np.arange(COUNT) / COUNT + 0.3)


def test_planted_step_error_reads_its_own_power():
    # a step error of 1e-4 of full scale at bin 7 reads -80 dBFS through a1
    rng = np.random.default_rng(5)
    transistor = rng.uniform(-0.5, 0.5, COUNT)
    planted = sine(7, 1e-4)
    error = model_check.step_error(transistor + A1 * planted, transistor, A1)
    assert np.allclose(error, planted)

    bits = loop_bits()
    figures = model_check.margin(error, bits, TONE_BIN, FS)
    _, noise, _ = spectrum.band_power(bits, TONE_BIN, FS)
    reference = model_check.full_scale_power(COUNT, TONE_BIN, FS, 8000.0)
    assert figures["error_dbfs"] == pytest.approx(-80.0, abs=0.01)
    assert figures["noise_dbfs"] == pytest.approx(10.0 * math.log10(noise / reference), abs=1e-9)
    assert figures["margin_db"] == pytest.approx(figures["noise_dbfs"] + 80.0, abs=0.01)


def test_error_sign_and_scale():
    error = model_check.step_error([0.30, 0.10], [0.25, 0.15], 0.25)
    assert error == pytest.approx([0.2, -0.2])


def test_tone_and_dc_errors_stay_out_of_the_margin():
    bits = loop_bits()
    in_band = sine(7, 1e-4)
    figures = model_check.margin(in_band + sine(TONE_BIN, 1e-2) + 1e-2, bits, TONE_BIN, FS)
    assert figures["error_dbfs"] == pytest.approx(-80.0, abs=0.01)
    assert figures["error_tone_dbfs"] == pytest.approx(-40.0, abs=0.1)
    assert figures["error_dc_dbfs"] > -40.0


def test_larger_error_gives_smaller_margin_in_both_orders():
    bits = loop_bits()
    small = model_check.margin(sine(9, 1e-5), bits, TONE_BIN, FS)["margin_db"]
    large = model_check.margin(sine(9, 2e-5), bits, TONE_BIN, FS)["margin_db"]
    assert small - large == pytest.approx(20.0 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("error, bits", [
    (np.zeros(COUNT), None),
    (np.ones(COUNT - 1), None),
    (np.full(COUNT, np.nan), None),
    (sine(7, 1e-4), np.zeros(COUNT)),
])
def test_margin_refuses_bad_records(error, bits):
    with pytest.raises(ValueError):
        model_check.margin(error, loop_bits() if bits is None else bits, TONE_BIN, FS)


@pytest.mark.parametrize("model, transistor, a1", [
    ([0.1, 0.2], [0.1], 0.25),
    ([0.1, math.inf], [0.1, 0.2], 0.25),
    ([0.1, 0.2], [0.1, 0.2], 0.0),
    ([], [], 0.25),
])
def test_step_error_refuses_bad_input(model, transistor, a1):
    with pytest.raises(ValueError):
        model_check.step_error(model, transistor, a1)


def write_phases(path, cycles, vdd=1.8, lines=None):
    # phi1e high 15 to 313 ns, phi2e high 322 to 626 ns of each cycle, 1 ns edges
    times, phi1e, phi2e = [0.0], [0.0], [vdd]
    for cycle in range(cycles):
        start = cycle * PERIOD
        for at, one, two in ((1.5e-9, 0.0, vdd), (2.5e-9, 0.0, 0.0), (15e-9, 0.0, 0.0), (16e-9, vdd, 0.0),
                             (313e-9, vdd, 0.0), (314e-9, 0.0, 0.0), (322e-9, 0.0, 0.0), (323e-9, 0.0, vdd)):
            times.append(start + at)
            phi1e.append(one)
            phi2e.append(two)
    rows = [f" {t:.15e}  {a:.15e}  {t:.15e}  {b:.15e} " for t, a, b in zip(times, phi1e, phi2e)]
    path.write_text("\n".join(lines if lines is not None else rows) + "\n")
    return path


def test_instants_at_the_end_of_phi1_pass(tmp_path):
    path = write_phases(tmp_path / "phases.txt", 12)
    leads = model_check.check_instants(path, (1 + model_check.READ_AT + np.arange(10)) * PERIOD, 1.8)
    assert leads == pytest.approx(np.full(10, 313.5e-9 - 306.25e-9), abs=1e-12)


@pytest.mark.parametrize("read_at", [0.25, 0.6, 0.0, 0.505])
def test_instants_elsewhere_fail(tmp_path, read_at):
    path = write_phases(tmp_path / "phases.txt", 12)
    with pytest.raises(ValueError):
        model_check.check_instants(path, (1 + read_at + np.arange(10)) * PERIOD, 1.8)


def test_instants_past_the_record_fail(tmp_path):
    path = write_phases(tmp_path / "phases.txt", 4)
    with pytest.raises(ValueError, match="leave the record"):
        model_check.check_instants(path, (1 + model_check.READ_AT + np.arange(10)) * PERIOD, 1.8)


@pytest.mark.parametrize("lines", [["0 1.8 0 0", "1e-9 1.8 1e-9"], ["0 1.8 0 0", "x y z w"], []])
def test_garbled_or_empty_phases_fail(tmp_path, lines):
    path = write_phases(tmp_path / "phases.txt", 1, lines=lines)
    with pytest.raises(ValueError):
        model_check.check_instants(path, [0.5e-9], 1.8)


def test_missing_phases_fail(tmp_path):
    with pytest.raises(OSError):
        model_check.check_instants(tmp_path / "none.txt", [1e-6], 1.8)


def test_command_fails_without_runs(tmp_path):
    doc = tmp_path / "model-check.md"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_check.py"), "--runs", str(tmp_path / "runs"),
                             "--doc", str(doc)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stdout
    assert "no result" in doc.read_text()


def test_full_scale_reference():
    assert model_check.full_scale_power(COUNT, TONE_BIN, FS, 8000.0) == pytest.approx(COUNT ** 2 * 3 / 32, rel=1e-9)


@pytest.mark.parametrize("cycle", [0, 9])
def test_one_early_phi1e_fall_fails_first_or_last(tmp_path, cycle):
    # phi1e of one read cycle falls 10 ns early, before the read
    path = write_phases(tmp_path / "phases.txt", 12)
    rows = path.read_text().splitlines()
    fall = 1 + 8 * (cycle + 1) + 5
    for index in (fall - 1, fall):
        fields = rows[index].split()
        fields[0] = fields[2] = f"{float(fields[0]) - 10e-9:.15e}"
        rows[index] = " ".join(fields)
    path.write_text("\n".join(rows) + "\n")
    instants = (1 + model_check.READ_AT + np.arange(10)) * PERIOD
    with pytest.raises(ValueError, match=f"at {instants[cycle]:.9g} s phi1e is not high"):
        model_check.check_instants(path, instants, 1.8)


def test_one_early_read_fails_first_or_last(tmp_path):
    path = write_phases(tmp_path / "phases.txt", 12)
    for early in (0, 9):
        instants = (1 + model_check.READ_AT + np.arange(10)) * PERIOD
        instants[early] -= 30e-9
        with pytest.raises(ValueError, match="before phi1e falls"):
            model_check.check_instants(path, instants, 1.8)


def figures(margin):
    return {"margin_db": margin}


@pytest.mark.parametrize("results, expected", [
    ({"ss_cold": figures(7.5), "ff_hot": figures(12.0)}, []),
    ({"ss_cold": figures(4.0), "ff_hot": figures(12.0)}, ["ss_cold"]),
    ({"ss_cold": figures(12.0), "ff_hot": figures(4.0)}, ["ff_hot"]),
    ({"ss_cold": ValueError("no run"), "ff_hot": figures(12.0)}, ["ss_cold"]),
    ({"ss_cold": figures(12.0), "ff_hot": figures(math.nan)}, ["ff_hot"]),
])
def test_missed_corners_in_both_orders(results, expected):
    assert check.missed(results) == expected


def test_supply_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* model_check\n.param vdd=1.62\n.param corner_temp=-40\n")
    assert check.supply(tmp_path) == pytest.approx(1.62)
    (tmp_path / "run.sp").write_text("* model_check\n.param vdd=low\n")
    with pytest.raises(ValueError):
        check.supply(tmp_path)
    with pytest.raises(OSError):
        check.supply(tmp_path / "none")


def test_report_gives_each_corner_its_verdict():
    figures = {"margin_db": 4.2, "error_dbfs": -85.0, "noise_dbfs": -89.2, "sndr_transistors_db": 80.6,
               "sndr_model_db": 69.2, "sndr_ideal_db": 78.8, "a1": 0.2457, "run": ROOT / "build" / "run",
               "params": ROOT / "build" / "params.txt", "without": {"sample": 9.0, "settle": 4.0},
               "error_tone_dbfs": -70.0, "error_dc_dbfs": -80.0, "read_lead_ns": (7.0, 8.0), "y1_early_pct": 0.01,
               "early_margin_db": 3.0, "y2_decision_pct": 0.02, "y1_rms_pct": 0.02, "y2_rms_pct": 0.5}
    text = check.report({"ss_cold": figures, "ff_hot": ValueError("states.txt missing")}, [("transistors", 1500.0)])
    assert "| ss_cold | 4.2 | -85.0 | -89.2 | 80.6 | 69.2 | 78.8 | missed |" in text
    assert "| ff_hot | no result | | | | | | failed: states.txt missing |" in text
    assert "| ss_cold | 4.2 | 9.0 | 4.0 |" in text
    assert "transistors 25.0 min" in text
    passing = check.report({"ff_hot": dict(figures, margin_db=6.0)}, [])
    assert "| ff_hot | 6.0 |" in passing and "| met |" in passing


def write_states(path, times, y1, y2):
    rows = [f" {t:.15e}  {0.9 + 0.4 * a:.15e}  {t:.15e}  {0.9 - 0.4 * a:.15e}  {t:.15e}  {0.9 + 0.4 * b:.15e}"
            f"  {t:.15e}  {0.9 - 0.4 * b:.15e}" for t, a, b in zip(times, y1, y2)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_y2_before_phi1_known_answer(tmp_path):
    phases = write_phases(tmp_path / "phases.txt", 12)
    reads = (1 + model_check.READ_AT + np.arange(10)) * PERIOD
    instants = model_check.before_phi1(phases, reads, 1.8)
    assert instants == pytest.approx((1 + np.arange(10)) * PERIOD + 15.5e-9 - 1e-9, abs=1e-12)

    # y2 ramps at 1 of the reference a microsecond, y1 falls at half that
    times = np.linspace(0.0, 12 * PERIOD, 1001)
    states = write_states(tmp_path / "states.txt", times, -0.5e6 * times, 1e6 * times)
    y1, y2 = agreement.states_at(states, instants)
    assert y2 == pytest.approx(1e6 * instants, abs=1e-9)
    assert y1 == pytest.approx(-0.5e6 * instants, abs=1e-9)


def test_y2_before_phi1_fails_without_a_rise(tmp_path):
    phases = write_phases(tmp_path / "phases.txt", 2)
    with pytest.raises(ValueError):
        model_check.before_phi1(phases, [5e-9], 1.8)
    with pytest.raises(ValueError):
        agreement.states_at(write_states(tmp_path / "states.txt", [0.0, 1e-6], [0, 0], [0, 0]), [2e-6])
