"""Run report reader tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from analysis import run_report

ROOT = Path(__file__).resolve().parent.parent
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
BINDING_MET = "| SNDR at -6 dBFS (model) | at least 68 | 68.4 | dB | model ss_cold | 68.4 | 68.4 | met |\n"
STRETCH_MISSED = "| SNDR stretch \\| model | at least 76 | 68.4 | dB | model ss_cold | 68.4 | 68.4 | missed (stretch) |\n"
BINDING_MISSED = "| SNDR at -6 dBFS (model) | at least 68 | 50.8 | dB | model tt | 50.8 | 50.8 | missed |\n"
NOT_MEASURED = "| SNDR at -6 dBFS (model) | at least 68 |  | dB |  |  |  | not measured |\n"
STRETCH_NOT_MEASURED = "| SNDR stretch | at least 76 |  | dB |  |  |  | not measured (stretch) |\n"
VALUES = "row,where,value,unit,netlist\nsndr_db,model ss_cold,68.4,dB,configured\n"


def run_folder(tmp_path, table, values=VALUES):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    if table is not None:
        (spec / "table.md").write_text(table)
    if values is not None:
        (spec / "values.csv").write_text(values)
    return tmp_path / "run"


def test_missed_stretch_row_passes(tmp_path):
    folder = run_folder(tmp_path, HEADER + BINDING_MET + STRETCH_MISSED)
    assert run_report.failures(folder) == []
    assert run_report.rows(folder)[1] == ("SNDR stretch | model", "missed (stretch)", "68.4")


@pytest.mark.parametrize("rows", [BINDING_MISSED + STRETCH_MISSED, STRETCH_MISSED + BINDING_MISSED,
                                  NOT_MEASURED + STRETCH_MISSED, BINDING_MET + STRETCH_NOT_MEASURED])
def test_missed_binding_or_unmeasured_row_fails(tmp_path, rows):
    assert len(run_report.failures(run_folder(tmp_path, HEADER + rows))) == 1


@pytest.mark.parametrize("table, values", [
    (None, VALUES),
    (HEADER + BINDING_MET, None),
])
def test_missing_report_fails(tmp_path, table, values):
    with pytest.raises(OSError):
        run_report.failures(run_folder(tmp_path, table, values))


@pytest.mark.parametrize("table, values", [
    (HEADER, VALUES),
    ("| Row | Status |\n|---|---|\n| x | met |\n", VALUES),
    (HEADER + "| SNDR | at least 68 | 68.4 | met |\n", VALUES),
    (HEADER + BINDING_MET, "row,where,value,unit,netlist\n"),
    (HEADER + BINDING_MET, "row,where,value,unit,netlist\nsndr_db,tt,high,dB,configured\n"),
])
def test_garbled_report_fails(tmp_path, table, values):
    with pytest.raises(ValueError):
        run_report.failures(run_folder(tmp_path, table, values))


def test_command_exit_codes(tmp_path):
    command = [sys.executable, str(ROOT / "model" / "run_status.py")]
    passing = run_folder(tmp_path / "a", HEADER + BINDING_MET + STRETCH_MISSED)
    failing = run_folder(tmp_path / "b", HEADER + BINDING_MISSED)
    assert subprocess.run(command + [str(passing)], capture_output=True).returncode == 0
    assert subprocess.run(command + [str(failing)], capture_output=True).returncode == 1
    assert subprocess.run(command + [str(tmp_path / "none")], capture_output=True).returncode == 1


def test_run_times(tmp_path):
    (tmp_path / "times.txt").write_text("model_ss_cold 312\ntransistors 1500\n")
    assert run_report.run_times(tmp_path / "times.txt") == [("model_ss_cold", 312.0), ("transistors", 1500.0)]
    assert run_report.run_times(None) == []


@pytest.mark.parametrize("text", ["model_ss_cold 312\ntransistors\n", "model_ss_cold 312 s\n", "model_tt fast\n"])
def test_garbled_run_times_fail(tmp_path, text):
    (tmp_path / "times.txt").write_text(text)
    with pytest.raises(ValueError):
        run_report.run_times(tmp_path / "times.txt")


def test_missing_run_times_fail(tmp_path):
    with pytest.raises(OSError):
        run_report.run_times(tmp_path / "none.txt")
