"""Common-mode capacitor groups of the extracted first integrator"""

import re
import sys
from pathlib import Path

# nets that sit at vb in phi1 and on a summing node in phi2, each side
SUMMING = {"p": ("tpa", "tpb", "tsp", "xp"), "n": ("tna", "tnb", "tsn", "xn")}

# Ccm bottom plates and the reference each is charged to in phi1
BOTTOM = {"bpa": "vrefp", "bnb": "vrefp", "bpb": "vrefn", "bna": "vrefn"}
PLATES = {"bpa": "tpa", "bpb": "tpb", "bna": "tna", "bnb": "tnb"}

MIM = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)$")
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.I)


class GroupError(ValueError):
    """An extracted netlist that cannot give the Ccm groups."""


def value(text):
    """Return a SPICE capacitance in farads."""
    match = NUMBER.match(text.lower())
    if not match:
        raise GroupError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(path):
    """Return the wiring capacitors {frozenset of two nets: F} and the MIM devices [(top, bottom, w, l)]."""
    couplings, mims = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) != 4:
                raise GroupError(f"{path}:{number}: a capacitor needs two nets and a value")
            key = frozenset(fields[1:3])
            couplings[key] = couplings.get(key, 0.0) + value(fields[3])
        elif kind == "x" and MIM in fields:
            size = {key.lower(): float(text) for key, text in SIZE.findall(line)}
            if set(size) != {"w", "l"}:
                raise GroupError(f"{path}:{number}: a MIM capacitor without w and l")
            mims.append((fields[1], fields[2], size["w"], size["l"]))
    if not couplings:
        raise GroupError(f"{path}: no wiring capacitors")
    return couplings, mims


def groups(couplings, mims):
    """Return each Ccm bottom plate's load on either summing side and the group totals, in fF.

    load[bottom][side] sums every wiring capacitor from the bottom plate to the side's
    summing nets, its own top plate included. The MIM devices themselves must be equal.
    """
    sizes = {}
    for top, bottom, width, length in mims:
        if bottom in PLATES:
            if top != PLATES[bottom]:
                raise GroupError(f"Ccm {bottom} has top plate {top}, expected {PLATES[bottom]}")
            sizes.setdefault(bottom, []).append((width, length))
    missing = sorted(set(PLATES) - set(sizes))
    if missing:
        raise GroupError(f"no MIM capacitor on {', '.join(missing)}")
    if len({tuple(found) for found in sizes.values()}) != 1:
        raise GroupError(f"the four Ccm differ in size: {sizes}")

    def between(a, b):
        return couplings.get(frozenset((a, b)), 0.0) * 1e15

    for bottom, top in PLATES.items():
        if between(bottom, top) <= 0:
            raise GroupError(f"no wiring capacitance between {top} and {bottom}")
    load = {bottom: {side: sum(between(bottom, net) for net in nets) for side, nets in SUMMING.items()}
            for bottom in BOTTOM}
    total = {reference: sum(load[bottom]["p"] + load[bottom]["n"]
                            for bottom, charged in BOTTOM.items() if charged == reference)
             for reference in ("vrefp", "vrefn")}

    # the offset pairs vrefp into xp with vrefn into xn, against the crossed paths
    straight = load["bpa"]["p"] + load["bnb"]["p"] + load["bpb"]["n"] + load["bna"]["n"]
    crossed = load["bpa"]["n"] + load["bnb"]["n"] + load["bpb"]["p"] + load["bna"]["p"]
    return {"load": load, "vrefp": total["vrefp"], "vrefn": total["vrefn"],
            "reference_difference": total["vrefp"] - total["vrefn"],
            "straight": straight, "crossed": crossed, "offset_difference": straight - crossed,
            "plate": {bottom: between(bottom, top) for bottom, top in PLATES.items()}}


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/prindel_int1.spice"
    print(f"ccm_groups: reading {path}")
    result = groups(*read(path))
    print("bottom  charged  plate fF  into p fF  into n fF")
    for bottom, reference in BOTTOM.items():
        load = result["load"][bottom]
        print(f"{bottom:7} {reference:8} {result['plate'][bottom]:8.3f}  {load['p']:9.3f}  {load['n']:9.3f}")
    print(f"vrefp group {result['vrefp']:.3f} fF, vrefn group {result['vrefn']:.3f} fF, "
          f"difference {result['reference_difference']:+.3f} fF")
    print(f"vrefp into xp with vrefn into xn {result['straight']:.3f} fF, crossed {result['crossed']:.3f} fF, "
          f"difference {result['offset_difference']:+.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
