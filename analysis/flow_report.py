"""OpenROAD flow figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# violation counts of the routed design, by the flow's metric files
COUNTS = {
    "5_2_route.json": [
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
    ],
    "6_report.json": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count",
        "finish__timing__drv__hold_violation_count",
        "finish__flow__errors__count",
    ],
}

# OpenSTA reports 1e30 for a corner with no constrained path.
NO_PATH = 1e29

SLACK = re.compile(r"^slack (?P<check>\w+) (?P<corner>\w+) (?P<value>\S+)$")


def read_counts(logs):
    """Return {metric: count} for every listed metric of the flow's logs folder."""
    logs = Path(logs)
    counts = {}
    for name, keys in COUNTS.items():
        path = logs / name
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such file")
        try:
            metrics = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        for key in keys:
            if key not in metrics:
                raise ValueError(f"{path}: no {key}")
            value = metrics[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or value != int(value) or value < 0:
                raise ValueError(f"{path}: {key} is not a count: {value!r}")
            counts[key] = int(value)
    return counts


def read_slacks(text):
    """Return {(check, corner): slack in ns} from the lines of the timing script.

    Every check must be there at every corner, once, with a finite value.
    """
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK.match(line.strip())
        if not match or match["check"] not in CHECKS or match["corner"] not in CORNERS:
            raise ValueError(f"unparsed slack line: {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise ValueError(f"unparsed slack line: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise ValueError(f"no timed path: {line!r}")
        key = (match["check"], match["corner"])
        if key in slacks:
            raise ValueError(f"slack given twice: {line!r}")
        slacks[key] = value
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """Return the least slack of a check over the corners."""
    return min(slacks[(check, corner)] for corner in CORNERS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", help="the flow's logs folder for the design")
    parser.add_argument("timing", help="output of flow/sta.tcl")
    arguments = parser.parse_args(argv)

    try:
        counts = read_counts(arguments.logs)
        timing = Path(arguments.timing)
        if not timing.is_file():
            raise FileNotFoundError(f"{timing}: no such file")
        slacks = read_slacks(timing.read_text())
    except (OSError, ValueError) as error:
        print(f"flow: {error}")
        return 1

    for key, count in counts.items():
        print(f"flow: {key} {count}")
    for (check, corner), value in sorted(slacks.items()):
        print(f"flow: {check} slack at {corner} {value:.3f} ns")

    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
