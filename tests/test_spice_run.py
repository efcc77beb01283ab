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
