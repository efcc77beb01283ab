#!/usr/bin/env python3
"""Fail unless a signoff sim run measured every row and met every binding one"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import run_report  # noqa: E402


def main(argv):
    if len(argv) != 1:
        print("usage: run_status.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        failed = run_report.failures(argv[0])
        rows = run_report.rows(argv[0])
    except (OSError, ValueError) as error:
        print(f"run_status: {argv[0]}: {error}")
        return 1
    for row, status, worst in rows:
        print(f"run_status: {argv[0]}: {row}: {status}, {worst}")
    for line in failed:
        print(f"run_status: {argv[0]}: failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
