#!/usr/bin/env python3
"""mod_cost simulation time a cycle"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import run_folder  # noqa: E402


def stamp(path):
    """Return the one number of seconds that a stamp file holds."""
    fields = Path(path).read_text().split()
    if len(fields) != 1:
        raise ValueError(f"{path}: {len(fields)} fields, 1 expected")
    return float(fields[0])


def analysis_seconds(start, stop):
    """Return the seconds between two stamp files, which must be in order."""
    seconds = stamp(stop) - stamp(start)
    if not seconds > 0.0:
        raise ValueError(f"the transient took {seconds} s")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulation time a clock cycle from a mod_cost run.")
    parser.add_argument("--cycles", type=int, default=64, help="clock cycles simulated (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        seconds = analysis_seconds(run_folder.resolve("start.txt"), run_folder.resolve("stop.txt"))
    except (OSError, ValueError) as error:
        print(f"mod_cost_post: error: {error}", file=sys.stderr)
        return 1
    print(f"transient_s = {seconds:.2f}")
    print(f"cost_s_per_cycle = {seconds / args.cycles:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
