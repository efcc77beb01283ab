"""Offset bench known answers"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "offset_gate_source.sp"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# A source raising inverter A's gates above xp trips A with xp that much lower,
# and both Cs and the two Ccm top plates of that input carry the difference, so
# it reads as -(Cs + 2 Ccm)/Cs = -1.5 times its value at the input.
GATE_GAIN = -1.5


def amp_with_gate_source(path):
    """Copy prindel_amp1 with a DC source between xp and inverter A's gates."""
    text = (ROOT / "spice" / "prindel_amp1.spice").read_text()
    text, count = re.subn(r"(?m)^(x[pn]a yp) xp ", r"\1 xpgate ", text)
    if count != 2:
        raise AssertionError("inverter A not found in prindel_amp1")
    text = text.replace("* main inverter A, xp to yp", "* main inverter A, xp to yp\nvgate xpgate xp {vgate}")
    path.write_text(text)
    return path


def offset_mv(tmp_path, gate_mv, input_mv):
    if not shutil.which("ngspice"):
        raise AssertionError("ngspice is not on PATH")
    amp = amp_with_gate_source(tmp_path / "amp1_gate_source.spice")
    deck = CASE.read_text()
    for key, value in {"@ROOT@": ROOT, "@PDK_ROOT@": PDK_ROOT, "@AMP1@": amp,
                       "@GATE_MV@": gate_mv, "@INPUT_MV@": input_mv}.items():
        deck = deck.replace(key, str(value))
    (tmp_path / "case.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # run the case and read its one figure
    print(f"offset case: gate {gate_mv} mV, input {input_mv} mV")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=600)
    found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or len(found) != 1 or re.search(r"(?m)^Error|failed", done.stdout):
        raise AssertionError(f"ngspice run failed:\n{done.stdout[-2000:]}")
    return float(found[0])


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_source_reads_back(tmp_path, sign):
    measured = offset_mv(tmp_path, 3.0 * sign, 0)
    assert measured == pytest.approx(GATE_GAIN * 3.0 * sign, abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_input_source_reads_back(tmp_path, sign):
    measured = offset_mv(tmp_path, 0, 3.0 * sign)
    assert measured == pytest.approx(3.0 * sign, abs=0.1)


def test_missing_amplifier_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(Path, "read_text", lambda self: "* empty\n")
    with pytest.raises(AssertionError, match="inverter A not found"):
        amp_with_gate_source(tmp_path / "amp.spice")
