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


def corner_files(tmp_path, area_step="2.3e-16", edge_step="9.5e-08", factor="1"):
    parameters = tmp_path / "parameters_cap_high.spice"
    parameters.write_text(f".param sw_cap_mim_ca = {{2e-15+corner_factor*{area_step}}} + process_mc_factor*0\n"
                          f".param sw_cap_mim_dw = {{1.5e-07+corner_factor*{edge_step}}} + process_mc_factor*0\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_cold\n.param corner_factor={factor}\n.include {parameters}\n")
    return header


def test_corner_mim_reads_the_corner_file(tmp_path):
    area, edge = capacitors.corner_mim(corner_files(tmp_path))
    assert area == pytest.approx(2.23e-15)
    assert edge == pytest.approx(0.245)
    area, edge = capacitors.corner_mim(corner_files(tmp_path, "-2.2e-16", "-9.5e-08"))
    assert area == pytest.approx(1.78e-15)
    assert edge == pytest.approx(0.055)


def test_corner_values_reach_the_capacitors(tmp_path):
    mim = capacitors.corner_mim(corner_files(tmp_path))
    c = capacitors.first_integrator(write(tmp_path, first_lines()), mim)
    assert c["cs1"] == pytest.approx(4 * 2.23e-15 * (7.76 + 0.245) ** 2)
    assert c["a1"] == pytest.approx(0.25)


def test_corner_mim_refuses_a_header_without_its_file(tmp_path):
    header = corner_files(tmp_path)
    header.write_text("* ss_cold\n.param corner_factor=1\n")
    with pytest.raises(capacitors.CapacitorError):
        capacitors.corner_mim(header)
    header = corner_files(tmp_path)
    (tmp_path / "parameters_cap_high.spice").write_text(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(capacitors.CapacitorError):
        capacitors.corner_mim(header)
