"""Offset bench known answers"""

import math
import os
import re
from pathlib import Path

import pytest

from analysis import capacitors, spice_run

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "offset_planted.sp"
INT1 = ROOT / "spice" / "prindel_int1.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
READINGS = ("offset_plus_first_mv", "offset_minus_first_mv", "offset_mv", "offset_tied_mv")

# A source raising inverter A's gates above xp trips A with xp that much lower,
# and both Cs and the two Ccm top plates of that input carry the difference, so
# it reads as -(Cs + 2 Ccm)/Cs = -1.5 times its value at the input.
GATE_GAIN = -1.5

# Extra capacitance on the two straight Ccm (vrefp into xp, vrefn into xn) carries
# plant (vrefp - vrefn - y1) into the summing nodes differentially, and on the two
# crossed Ccm, whose bottom plates take the other output, minus that. y1 after each
# integration averages -a1 (vrefp - vrefn)/2 when the alternation starts at v = +1, as much
# above zero when it starts at v = -1, and zero in their mean. With both references at 0.9 V
# the plant reads as nothing.
PLANT_F = 2.5e-15
REFERENCE_SPAN_V = 1.3 - 0.5
MEAN_Y1_V = {"offset_plus_first_mv": -0.25 * REFERENCE_SPAN_V / 2, "offset_minus_first_mv": 0.25 * REFERENCE_SPAN_V / 2,
             "offset_mv": 0.0}
STRAIGHT = ("xcpa", "xcna")
CROSSED = ("xcpb", "xcnb")


def amp_with_gate_source(path):
    """Copy prindel_amp1 with a DC source between xp and inverter A's gates."""
    text = (ROOT / "spice" / "prindel_amp1.spice").read_text()
    text, count = re.subn(r"(?m)^(x[pn]a yp) xp ", r"\1 xpgate ", text)
    if count != 2:
        raise AssertionError("inverter A not found in prindel_amp1")
    text = text.replace("* main inverter A, xp to yp", "* main inverter A, xp to yp\nvgate xpgate xp {vgate}")
    path.write_text(text)
    return path


def int1_with_plate_capacitance(path, names, farads=PLANT_F):
    """Copy prindel_int1 with a plain capacitor across each named Ccm."""
    text = INT1.read_text()
    for name in names:
        pattern = rf"(?m)^({name} (\w+) (\w+) sky130_fd_pr__cap_mim_m3_1 .*)$"
        text, count = re.subn(pattern, rf"\1\ncplant_{name} \2 \3 {farads:g}", text)
        if count != 1:
            raise AssertionError(f"{name} not found in prindel_int1")
    path.write_text(text)
    return path


def sampling_capacitance():
    """Return Cs1 of the p side at the kit's nominal MIM values."""
    found = capacitors.mim_capacitors(INT1)
    return sum(value for name, value in found.items() if name.startswith("xcsp"))


def read_readings(log):
    """Return each reading printed once, as a finite number, in an ngspice log."""
    readings = {}
    for name in READINGS:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise AssertionError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise AssertionError(f"{name} unreadable: {found[0]}") from None
        if not math.isfinite(value):
            raise AssertionError(f"{name} not finite: {found[0]}")
        readings[name] = value
    return readings


def run_failed(log):
    """Tell whether an ngspice log holds an error or a failed step."""
    # Let warnings through, because ngspice warns of failed gmin stepping and then tries
    # its other methods.
    return re.search(r"(?mi)^(?!warning).*\b(error|failed)\b", log) is not None


def offsets_mv(tmp_path, gate_mv=0, input_mv=0, plates=()):
    """Run the planted case and return its three readings."""
    amp = amp_with_gate_source(tmp_path / "amp1_gate_source.spice")
    int1 = int1_with_plate_capacitance(tmp_path / "int1_planted.spice", plates) if plates else INT1
    deck = CASE.read_text()
    for key, value in {"@ROOT@": ROOT, "@PDK_ROOT@": PDK_ROOT, "@AMP1@": amp, "@INT1@": int1,
                       "@GATE_MV@": gate_mv, "@INPUT_MV@": input_mv}.items():
        deck = deck.replace(key, str(value))

    # run the case and read its three figures
    print(f"offset case: gate {gate_mv} mV, input {input_mv} mV, plates {' '.join(plates) or 'none'}")
    log = spice_run.run_case(tmp_path, deck, 900)
    if run_failed(log):
        raise AssertionError(f"ngspice run failed:\n{log[-2000:]}")
    readings = read_readings(log)
    print(f"offset case: {readings}")
    return readings


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    return offsets_mv(tmp_path_factory.mktemp("baseline"))


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_source_reads_back(tmp_path, baseline, sign):
    measured = offsets_mv(tmp_path, gate_mv=3.0 * sign)
    for name in READINGS:
        shift = measured[name] - baseline[name]
        assert shift == pytest.approx(GATE_GAIN * 3.0 * sign, abs=0.1), name


@pytest.mark.parametrize("sign", [1, -1])
def test_input_source_reads_back(tmp_path, baseline, sign):
    measured = offsets_mv(tmp_path, input_mv=3.0 * sign)
    for name in READINGS:
        shift = measured[name] - baseline[name]
        assert shift == pytest.approx(3.0 * sign, abs=0.1), name


@pytest.mark.parametrize("plates, sign", [(STRAIGHT, 1), (CROSSED, -1)])
def test_ccm_plate_reads_with_real_references(tmp_path, baseline, plates, sign):
    cs = sampling_capacitance()
    assert 1e3 * PLANT_F * REFERENCE_SPAN_V / cs == pytest.approx(4.0, abs=0.05)
    measured = offsets_mv(tmp_path, plates=plates)
    for name, mean_y1 in MEAN_Y1_V.items():
        expected_mv = sign * 1e3 * PLANT_F * (REFERENCE_SPAN_V - mean_y1) / cs
        assert measured[name] - baseline[name] == pytest.approx(expected_mv, abs=0.2), name
    assert measured["offset_tied_mv"] - baseline["offset_tied_mv"] == pytest.approx(0, abs=0.2)


def test_missing_amplifier_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(Path, "read_text", lambda self: "* empty\n")
    with pytest.raises(AssertionError, match="inverter A not found"):
        amp_with_gate_source(tmp_path / "amp.spice")


def test_missing_ccm_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(Path, "read_text", lambda self: "* empty\n")
    with pytest.raises(AssertionError, match="xcpa not found"):
        int1_with_plate_capacitance(tmp_path / "int1.spice", STRAIGHT)


GOOD_LOG = ("offset_plus_first_mv = 8.8e-01\noffset_minus_first_mv = -7.0e-01\noffset_mv = 9.0e-02\n"
            "offset_tied_mv = 5.9e-03\n")


def test_readings_parse():
    assert read_readings(GOOD_LOG) == {"offset_plus_first_mv": 0.88, "offset_minus_first_mv": -0.7,
                                       "offset_mv": 0.09, "offset_tied_mv": 0.0059}


@pytest.mark.parametrize("log, message", [
    (GOOD_LOG.replace("offset_tied_mv = 5.9e-03\n", ""), "offset_tied_mv printed 0 times"),
    (GOOD_LOG + "offset_mv = 1.0\n", "offset_mv printed 2 times"),
    (GOOD_LOG.replace("-7.0e-01", "-7.0e-0x"), "offset_minus_first_mv unreadable"),
    (GOOD_LOG.replace("9.0e-02", "nan"), "offset_mv not finite"),
    ("", "offset_plus_first_mv printed 0 times"),
])
def test_garbled_readings_fail(log, message):
    with pytest.raises(AssertionError, match=message):
        read_readings(log)


@pytest.mark.parametrize("log, failed", [
    ("Warning: Dynamic gmin stepping failed\n" + GOOD_LOG, False),
    ("Error: no such vector y1_end\n" + GOOD_LOG, True),
    ("meas tran y1_end failed!\n" + GOOD_LOG, True),
])
def test_failed_run_is_seen(log, failed):
    assert run_failed(log) is failed
