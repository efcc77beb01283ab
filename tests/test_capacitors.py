"""Loop coefficient tests"""

import pytest

from analysis import capacitors

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76"
HALF = "sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44"


def write(tmp_path, lines):
    path = tmp_path / "block.spice"
    path.write_text("* block\n" + "\n".join(lines) + "\n")
    return path


def first_lines(cs=4, cf=16):
    lines = [f"xcs{side}{k} t{side} b{side} {UNIT}" for side in "pn" for k in range(1, cs + 1)]
    lines += [f"xcf{side}{k} x{side} y{side} {UNIT}" for side in "pn" for k in range(1, cf + 1)]
    lines += [f"xc{side}{half} t{side}{half} b{side}{half} {UNIT}" for side in "pn" for half in "ab"]
    return lines


def test_first_integrator_counts_units(tmp_path):
    c = capacitors.first_integrator(write(tmp_path, first_lines()))
    assert c["a1"] == pytest.approx(0.25)
    assert c["node1"] == pytest.approx(6 / 16)
    assert c["cs1"] == pytest.approx(4 * 2e-15 * 7.91 ** 2)


def test_first_integrator_refuses_unequal_sides(tmp_path):
    lines = first_lines()
    lines.remove(f"xcfn16 xn yn {UNIT}")
    with pytest.raises(capacitors.CapacitorError):
        capacitors.first_integrator(write(tmp_path, lines))


def test_second_integrator_reads_b2(tmp_path):
    lines = [f"xcs{side} t b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03" for side in "pn"]
    lines += [f"xcd{side} t b {HALF}" for side in "pn"]
    lines += [f"xcf{side} x y sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66" for side in "pn"]
    lines += [f"xc{side}{half} t b sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80" for side in "pn" for half in "ab"]
    c = capacitors.second_integrator(write(tmp_path, lines))
    assert c["a2"] == pytest.approx(0.5, rel=1e-3)
    assert c["b2"] == pytest.approx(0.25, rel=1e-3)


def test_missing_group_or_size_fails(tmp_path):
    with pytest.raises(capacitors.CapacitorError):
        capacitors.first_integrator(write(tmp_path, first_lines()[:8]))
    with pytest.raises(capacitors.CapacitorError):
        capacitors.mim_capacitors(write(tmp_path, ["xcsp1 t b sky130_fd_pr__cap_mim_m3_1 w=7.76"]))


def test_the_project_ratios():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    assert capacitors.first_integrator(root / "spice" / "prindel_int1.spice")["a1"] == pytest.approx(0.25)
    second = capacitors.second_integrator(root / "spice" / "prindel_int2.spice")
    assert second["b2"] == pytest.approx(0.5, rel=2e-3)
