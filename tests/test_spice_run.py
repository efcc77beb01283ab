"""Block-run deck and log tests"""

import pytest

from analysis import spice_run


def test_parse_collects_values_in_order():
    values = spice_run.parse("gain_db = 4.6e+01\nnoise\ngain_db = 47\nx_op = -1.5e-3\n", ["gain_db"])
    assert values == {"gain_db": [46.0, 47.0], "x_op": [-0.0015]}


@pytest.mark.parametrize("line", ["Error: no such vector y1", "meas tran t_top failed!",
                                  "Timestep too small; time = 1e-9", "doAnalyses: x\nsimulation(s) aborted"])
def test_parse_fails_on_an_error_line(line):
    with pytest.raises(spice_run.SimulationError):
        spice_run.parse(f"gain_db = 1\n{line}\n")


def test_parse_fails_on_a_missing_figure():
    with pytest.raises(spice_run.SimulationError):
        spice_run.parse("gain_db = 1\n", ["offset_mv"])


def test_compose_inlines_and_drops_listed_cells(tmp_path):
    (tmp_path / "fixture.spice").write_text("* fixture\nxa a b amp\n.subckt amp a b\nr1 a b 1\n.ends\n"
                                            "xb a b c vdd vdd d sky130_fd_sc_hd__buf_1\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include fixture.spice\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt amp a b\nr1 a b 2\n.ends\n")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nr A X 1\n.ends\n"
                   ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nr A Y 1\n.ends\n")
    text = spice_run.compose(deck, header, netlist, [".param agree_u=0.5"], kit)
    lines = text.splitlines()
    assert lines[0].startswith("* bench")
    assert ".temp 27" in lines and ".param agree_u=0.5" in lines
    assert "r1 a b 1" not in lines and "r1 a b 2" in lines
    assert "r A X 1" in lines and "r A Y 1" not in lines


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include nothere.spice\n")
    (tmp_path / "h.spice").write_text("* tt\n")
    (tmp_path / "n.spice").write_text("")
    with pytest.raises(spice_run.SimulationError):
        spice_run.compose(deck, tmp_path / "h.spice", tmp_path / "n.spice")


def _divider_deck(path, top, bottom):
    path.write_text(f"* divider\nv1 a 0 1\nr1 a b {top}\nr2 b 0 {bottom}\n.op\n.control\nrun\n"
                    "let share = v(b)\nprint share\n.endc\n.end\n")
    return path


def test_run_all_keeps_the_order_of_the_jobs(tmp_path):
    (tmp_path / "h.spice").write_text("* tt\n")
    (tmp_path / "n.spice").write_text("")
    high = _divider_deck(tmp_path / "high.sp", 1000, 3000)
    low = _divider_deck(tmp_path / "low.sp", 3000, 1000)
    results = spice_run.run_all([(high, tmp_path / "high", ["share"]), (low, tmp_path / "low", ["share"])],
                                tmp_path / "h.spice", tmp_path / "n.spice")
    assert results[0]["share"] == [pytest.approx(0.75)]
    assert results[1]["share"] == [pytest.approx(0.25)]


def test_run_all_fails_when_one_run_prints_too_little(tmp_path):
    (tmp_path / "h.spice").write_text("* tt\n")
    (tmp_path / "n.spice").write_text("")
    good = _divider_deck(tmp_path / "good.sp", 1000, 1000)
    with pytest.raises(spice_run.SimulationError):
        spice_run.run_all([(good, tmp_path / "good", ["share"]), (good, tmp_path / "other", ["offset_mv"])],
                          tmp_path / "h.spice", tmp_path / "n.spice")
    assert (tmp_path / "good" / "run.log").is_file()


def test_run_all_fails_on_a_broken_deck(tmp_path):
    (tmp_path / "h.spice").write_text("* tt\n")
    (tmp_path / "n.spice").write_text("")
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(spice_run.SimulationError):
        spice_run.run_all([(broken, tmp_path / "broken", [])], tmp_path / "h.spice", tmp_path / "n.spice")


def test_run_case_returns_the_output(tmp_path):
    deck = "* case\nv1 a 0 1.5\nr1 a 0 1k\n.control\nop\nlet answer = 2*v(a)\nprint answer\n.endc\n.end\n"
    assert spice_run.parse(spice_run.run_case(tmp_path, deck, 60), ("answer",))["answer"] == [3.0]
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_run_case_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_run.shutil, "which", lambda name: None)
    with pytest.raises(spice_run.SimulationError, match="not on PATH"):
        spice_run.run_case(tmp_path, "* case\n.end\n", 60)


def test_run_case_that_ngspice_stops_fails(tmp_path):
    with pytest.raises(spice_run.SimulationError, match="exited"):
        spice_run.run_case(tmp_path, "* case\n.control\nquit 3\n.endc\n.end\n", 60)
