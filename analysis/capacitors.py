"""Loop coefficients from the integrators' capacitors"""

import re
from pathlib import Path

MIM = re.compile(r"^\s*(x\w+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")
EDGE_UM = 0.15             # the kit's sw_cap_mim_dw at its nominal corner
AREA_F = 2e-15             # the kit's sw_cap_mim_ca, F/um^2
NOMINAL = (AREA_F, EDGE_UM)

CAP_PARAMETERS = re.compile(r"^\s*\.include\s+\"?(\S*parameters_cap_\w+\.spice)\"?\s*$", re.I)
CORNER_FACTOR = re.compile(r"^\s*\.param\s+corner_factor\s*=\s*([0-9.eE+-]+)\s*$", re.I)
MIM_PARAMETER = re.compile(
    r"^\s*\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([0-9.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([0-9.eE+-]+)\s*\}",
    re.I)


class CapacitorError(ValueError):
    """A netlist whose capacitors cannot give the loop coefficients."""


def corner_mim(header):
    """Return the MIM capacitance per area (F/um^2) and edge (um) at a run header's corner.

    The header names the kit's parameters_cap file of its corner and sets corner_factor;
    both values are read from there, without the Monte Carlo term.
    """
    header = Path(header)
    lines = header.read_text().splitlines()
    files = [match.group(1) for match in map(CAP_PARAMETERS.match, lines) if match]
    factors = [float(match.group(1)) for match in map(CORNER_FACTOR.match, lines) if match]
    if len(files) != 1 or len(factors) != 1:
        raise CapacitorError(f"{header}: {len(files)} capacitor parameter files and {len(factors)} corner factors, one each expected")
    values = {}
    for line in (header.parent / files[0]).read_text().splitlines():
        match = MIM_PARAMETER.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2)) + factors[0] * float(match.group(3))
    if set(values) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise CapacitorError(f"{files[0]}: sw_cap_mim_ca and sw_cap_mim_dw not both found")
    area, edge = values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6
    if area <= 0 or edge < 0:
        raise CapacitorError(f"{files[0]}: {area} F/um^2 and an edge of {edge} um")
    return area, edge


def mim_capacitors(path, mim=NOMINAL):
    """Return {instance: capacitance in F} of every MIM capacitor in a SPICE file, at (area, edge)."""
    area, edge = mim
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = MIM.match(line)
        if not match:
            continue
        size = dict((key.lower(), float(value)) for key, value in SIZE.findall(match.group(2)))
        if set(size) != {"w", "l"} or min(size.values()) <= 0:
            raise CapacitorError(f"{path}:{number}: a MIM capacitor without a positive w and l")
        found[match.group(1).lower()] = area * (size["w"] + edge) * (size["l"] + edge)
    return found


def group(capacitors, pattern, path):
    """Return the total of the capacitors whose instance names match, or raise if there are none."""
    names = [name for name in capacitors if re.fullmatch(pattern, name)]
    if not names:
        raise CapacitorError(f"{path}: no capacitor named like {pattern}")
    return sum(capacitors[name] for name in names)


def side_groups(path, groups, mim=NOMINAL):
    """Return each group's capacitance on the p and n side, which must agree within 0.1 %."""
    capacitors = mim_capacitors(path, mim)
    values = {}
    for name, (pattern_p, pattern_n) in groups.items():
        p, n = group(capacitors, pattern_p, path), group(capacitors, pattern_n, path)
        if abs(p - n) > 1e-3 * max(p, n):
            raise CapacitorError(f"{path}: {name} is {p * 1e15:.1f} fF on the p side and {n * 1e15:.1f} fF on the n side")
        values[name] = p
    return values


def first_integrator(path, mim=NOMINAL):
    """Return Cs1, Cf1 and one Ccm1 in F, and a1 with the summing-node share (Cs1 + 2 Ccm1)/Cf1."""
    c = side_groups(path, {"cs": (r"xcsp\d*", r"xcsn\d*"), "cf": (r"xcfp\d*", r"xcfn\d*"),
                           "ccm": (r"xcp[ab]", r"xcn[ab]")}, mim)
    return {"cs1": c["cs"], "cf1": c["cf"], "ccm1": c["ccm"] / 2, "a1": c["cs"] / c["cf"],
            "node1": (c["cs"] + c["ccm"]) / c["cf"]}


def second_integrator(path, mim=NOMINAL):
    """Return a2, b2 and the summing-node share (Cs2 + Cd2 + 2 Ccm2)/Cf2."""
    c = side_groups(path, {"cs": (r"xcsp", r"xcsn"), "cd": (r"xcdp", r"xcdn"), "cf": (r"xcfp", r"xcfn"),
                           "ccm": (r"xcp[ab]", r"xcn[ab]")}, mim)
    return {"a2": c["cs"] / c["cf"], "b2": c["cd"] / c["cs"], "node2": (c["cs"] + c["cd"] + c["ccm"]) / c["cf"]}
