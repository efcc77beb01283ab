"""Ccm group tests"""

from pathlib import Path

import pytest

from analysis import ccm_groups

KNOWN = Path(__file__).parent / "cases" / "ccm_groups_known.spice"


def swapped(tmp_path, first, second):
    """Write the known deck with two nets exchanged."""
    text = KNOWN.read_text()
    text = text.replace(f" {first} ", " @ ").replace(f" {second} ", f" {first} ").replace(" @ ", f" {second} ")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    return path


def test_known_groups():
    result = ccm_groups.groups(*ccm_groups.read(KNOWN))
    assert result["load"]["bpa"]["p"] == pytest.approx(4.25)
    assert result["load"]["bpa"]["n"] == pytest.approx(0.125)
    assert result["load"]["bnb"]["p"] == pytest.approx(0.5)
    assert result["vrefp"] == pytest.approx(6.875)
    assert result["vrefn"] == pytest.approx(6.5)
    assert result["reference_difference"] == pytest.approx(0.375)
    assert result["straight"] == pytest.approx(8.25)
    assert result["crossed"] == pytest.approx(5.125)
    assert result["offset_difference"] == pytest.approx(3.125)


def test_swapped_plates_turn_the_signs(tmp_path):
    path = swapped(tmp_path, "bpa", "bpb")
    path.write_text(path.read_text().replace(" tpa ", " @ ").replace(" tpb ", " tpa ").replace(" @ ", " tpb "))
    result = ccm_groups.groups(*ccm_groups.read(path))
    assert result["reference_difference"] == pytest.approx(-2.375)
    assert result["offset_difference"] == pytest.approx(0.875)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(KNOWN.read_text().replace("3.5f", "3.5x"))
    with pytest.raises(ccm_groups.GroupError):
        ccm_groups.read(path)


def test_missing_ccm_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("\n".join(line for line in KNOWN.read_text().splitlines() if not line.startswith("X4 ")))
    with pytest.raises(ccm_groups.GroupError):
        ccm_groups.groups(*ccm_groups.read(path))


def test_missing_plate_coupling_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text("\n".join(line for line in KNOWN.read_text().splitlines() if not line.startswith("Cw2 ")))
    with pytest.raises(ccm_groups.GroupError):
        ccm_groups.groups(*ccm_groups.read(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ccm_groups.read(tmp_path / "absent.spice")
