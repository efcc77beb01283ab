"""Block simulations for command benches"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"no such command|no such vector|vector \S+ is not available|Unable to open|Undefined parameter|failed!|"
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


# Runs started side by side yield to the sign-off's own runs, so that the longest row,
# which signoff starts first, keeps a whole core.
SIDE_BY_SIDE_NICE = 10


def start(deck, folder, header, netlist, extra=(), nice=0):
    """Write one run's deck in its own folder and start ngspice on it, its log going to run.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, header, netlist, extra))
    print(f"spice_run: {Path(deck).name} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["nice", "-n", str(nice), "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(process, deck, folder, required=(), timeout_s=1800):
    """Wait for a run that start() began and return its printed values."""
    try:
        process.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise SimulationError(f"{deck}: no result within {timeout_s:.0f} s") from None
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {process.returncode}")
    return parse((Path(folder) / "run.log").read_text(), required)


def run(deck, folder, header, netlist, required=(), extra=(), timeout_s=1800):
    """Run one deck in its own folder and return its printed values."""
    return finish(start(deck, folder, header, netlist, extra), deck, folder, required, timeout_s)


def run_case(folder, deck, timeout_s):
    """Write deck as case.sp in folder, run ngspice on it alone and return its output, stderr included.

    Known-answer cases carry their own models and sources, so they get no header, and a start-up
    file of their own keeps ngspice to one thread.
    """
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / "case.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=timeout_s)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}:\n{done.stdout[-2000:]}")
    return done.stdout


def run_all(jobs, header, netlist, timeout_s=1800):
    """Run several decks at once, one single-thread ngspice each, and return their values in order.

    Each job is (deck, folder, required) or (deck, folder, required, extra). Every run is
    waited for, and the first failure is raised once all have ended.
    """
    started = []
    for job in jobs:
        deck, folder, required, extra = (tuple(job) + ((),))[:4]
        started.append((start(deck, folder, header, netlist, extra, SIDE_BY_SIDE_NICE), deck, folder, required))
    deadline = time.monotonic() + timeout_s
    waits = [lambda process=process, deck=deck, folder=folder, required=required:
             finish(process, deck, folder, required, max(deadline - time.monotonic(), 1.0))
             for process, deck, folder, required in started]
    return collect(waits, SimulationError)


def collect(waits, errors):
    """Call every wait in order and return their results; raise the first of errors once all have ended."""
    results, failures = [], []
    for wait in waits:
        try:
            results.append(wait())
        except errors as failure:
            failures.append(failure)
            results.append(None)
    if failures:
        raise failures[0]
    return results
