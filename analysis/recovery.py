"""Overload recovery of the integrator states"""

import math


class RecoveryError(ValueError):
    """State records that cannot give an envelope or a recovery."""


def check(rows):
    """Return the rows as (y1, y2) float pairs, or raise on an empty, short or non-finite record."""
    checked = []
    for number, row in enumerate(rows, start=1):
        if len(row) != 2:
            raise RecoveryError(f"row {number}: {len(row)} values, y1 and y2 expected")
        pair = (float(row[0]), float(row[1]))
        if not all(math.isfinite(value) for value in pair):
            raise RecoveryError(f"row {number}: {pair} is not finite")
        checked.append(pair)
    if not checked:
        raise RecoveryError("no state rows")
    return checked


def envelope(rows):
    """Return ((low, high) of y1, (low, high) of y2) over (y1, y2) rows."""
    rows = check(rows)
    return tuple((min(row[k] for row in rows), max(row[k] for row in rows)) for k in (0, 1))


def recovery_cycles(rows, bounds, after):
    """Return the rows from row `after` to the first row from which both states stay inside bounds.

    The states must stay inside to the end of the record, so a record whose last row is
    outside has not recovered and gives None.
    """
    rows = check(rows)
    if not 0 <= after < len(rows):
        raise RecoveryError(f"the burst ends at row {after} of a record of {len(rows)}")
    (low1, high1), (low2, high2) = bounds
    if low1 > high1 or low2 > high2:
        raise RecoveryError(f"envelope {bounds} is empty")
    first_inside = None
    for index in range(len(rows) - 1, after - 1, -1):
        y1, y2 = rows[index]
        if not (low1 <= y1 <= high1 and low2 <= y2 <= high2):
            break
        first_inside = index
    return None if first_inside is None else first_inside - after
