"""Block simulations for command benches"""

import os
import re
import subprocess
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"no such command|no such vector|Unable to open|Undefined parameter|failed!|"
    r"is not a valid .* line",
    re.I,
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed too little."""


def inline(path, seen=None):
    """Return the lines of a deck with every .include replaced by its file."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        raise SimulationError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(path.parent / match.group(1), seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """Return the names of the subcircuits that the lines define."""
    return {match.group(1).lower() for match in map(SUBCKT.match, lines) if match}


def drop_subcircuits(lines, names):
    """Return the lines without the definitions of the named subcircuits."""
    kept, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and ENDS.match(line):
            skipping = False
    return kept


def kit_cells(names, kit_file):
    """Return the kit's definitions of the named standard cells."""
    wanted = {name.lower() for name in names}
    lines, copying = [], False
    for line in Path(kit_file).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            copying = match.group(1).lower() in wanted
            if copying:
                wanted.discard(match.group(1).lower())
        if copying:
            lines.append(line)
            if ENDS.match(line):
                copying = False
    if wanted:
        raise SimulationError(f"kit cells not found: {', '.join(sorted(wanted))}")
    return lines


def compose(deck, header, netlist, extra=(), kit_file=None):
    """Return a deck for one run: the corner's header, extra lines, the cells, the kit cells it uses, the bench."""
    kit_file = kit_file or Path(os.environ.get("PDK_ROOT", "/nonexistent"), KIT_CELLS)
    netlist_lines = Path(netlist).read_text().splitlines()
    bench = inline(deck)
    bench = drop_subcircuits(bench[1:], subcircuits(netlist_lines))
    header_lines = Path(header).read_text().splitlines()
    used = set(KIT_CELL.findall("\n".join(bench + netlist_lines))) - subcircuits(bench + netlist_lines)
    lines = [f"* {Path(deck).stem} for the model"] + header_lines[1:] + list(extra) + netlist_lines
    lines += kit_cells(used, kit_file) if used else []
    return "\n".join(lines + bench) + "\n"


def parse(text, required=()):
    """Return {name: [values]} of the 'name = number' lines; raise on an error line or a missing name."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR.search(line):
            raise SimulationError(f"line {number}: {line.strip()}")
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        values.setdefault(match.group(1), []).append(value)
    missing = [name for name in required if name not in values]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return values


def run(deck, folder, header, netlist, required=(), extra=(), timeout_s=1800):
    """Run one deck in its own folder and return its printed values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist, extra))
    print(f"spice_run: {Path(deck).name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    log = result.stdout
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}")
    return parse(log, required)
