"""Logic bench output tests"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)

CLEAN = """\
ctrl_tb case start: model and controller in reset
ctrl_tb case dc_zero: ready at cycle 64, 0 failures
ctrl_tb done: 0 failures
tb.sv:228: $finish called at 9155937500 (1ps)
"""

FAILED = """\
ctrl_tb case start: model and controller in reset
ctrl_tb FAIL dc_zero: ready 0, expected 1 (cycle 64)
ctrl_tb FAIL dc_zero: 2 more failures not shown
ctrl_tb case dc_zero: ready at cycle 65, 3 failures
ctrl_tb done: 3 failures
"""


def count(stdout, stderr="", returncode=0):
    return run_logic.count_failures("ctrl_tb", stdout, stderr, returncode)


def test_clean_run():
    assert count(CLEAN) == 0


def test_reported_failures():
    assert count(FAILED) == 3


def test_missing_summary():
    assert count(CLEAN.replace("ctrl_tb done: 0 failures\n", "")) > 0


def test_garbled_summary():
    assert count(CLEAN.replace("done: 0 failures", "done: no failures")) > 0
    assert count(CLEAN.replace("done: 0 failures", "done: 0 failure")) > 0


def test_unparsed_bench_line():
    assert count("ctrl_tb something else\n" + CLEAN) > 0


def test_summary_against_fail_lines():
    assert count(FAILED.replace("done: 3 failures", "done: 0 failures")) > 0
    assert count(CLEAN.replace("done: 0 failures", "done: 2 failures")) > 0


def test_second_summary():
    assert count(CLEAN + "ctrl_tb done: 0 failures\n") > 0


def test_simulator_trouble():
    assert count(CLEAN, returncode=1) > 0
    assert count(CLEAN, stderr="vvp: out of memory\n") > 0
    assert count("ERROR: tb.sv:12: $fatal\n" + CLEAN) > 0


def test_other_tag_is_not_this_bench():
    assert count(CLEAN.replace("ctrl_tb", "reset_tb")) > 0
