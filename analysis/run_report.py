"""Row status from a signoff sim run folder"""

import csv
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PASSING = ("met", "measured")
STRETCH = " (stretch)"


def rows(folder):
    """Return (row, status, worst) of each row in folder/spec/table.md, or raise if it is unreadable."""
    path = Path(folder) / "spec" / "table.md"
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip().strip("|").split("|")] != HEADER:
        raise ValueError(f"{path}: not a table of rows")
    found = []
    for number, line in enumerate(lines[2:], start=3):
        # a row's own text may hold an escaped bar
        cells = [cell.strip() for cell in line.strip().strip("|").replace(r"\|", "\0").split("|")]
        if len(cells) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(cells)} cells, {len(HEADER)} expected")
        found.append((cells[0].replace("\0", "|"), cells[7], cells[2]))
    if not found:
        raise ValueError(f"{path}: no rows")
    return found


def figures(folder):
    """Return the (row, where, value) lines of folder/spec/values.csv, or raise if there are none."""
    path = Path(folder) / "spec" / "values.csv"
    with open(path, newline="") as stream:
        table = list(csv.DictReader(stream))
    if not table:
        raise ValueError(f"{path}: no figures")
    try:
        return [(line["row"], line["where"], float(line["value"])) for line in table]
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: not a table of row, where and value") from None


def failures(folder):
    """Return the rows of a run that failed: any binding row not met, and any row not measured.

    A stretch row that was measured and missed is not a failure.
    """
    figures(folder)
    failed = []
    for row, status, worst in rows(folder):
        stretch = status.endswith(STRETCH)
        word = status[:-len(STRETCH)] if stretch else status
        measured = word.split(" on the schematic")[0]
        if measured == "not measured" or not worst:
            failed.append(f"{row}: not measured")
        elif measured not in PASSING and not stretch:
            failed.append(f"{row}: {status} ({worst})")
    return failed


def run_times(path):
    """Return the (name, seconds) lines of a run-time file, or [] without one."""
    if path is None:
        return []
    times = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        try:
            name, seconds = line.split()
            times.append((name, float(seconds)))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a line of name and seconds") from None
    return times
