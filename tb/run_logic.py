#!/usr/bin/env python3
"""Prindel controller logic benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 600

BENCHES = [
    ("ctrl_tb", "prindel_ctrl_tb",
     ["tb/prindel_ctrl_tb.sv", "rtl/prindel_ctrl.sv", "model/prindel_model.sv"]),
    ("reset_tb", "prindel_ctrl_reset_tb",
     ["tb/prindel_ctrl_reset_tb.sv", "rtl/prindel_ctrl.sv"]),
]

CASE = re.compile(r"^\w+ case \w+: ")
FAIL = re.compile(r"^\w+ FAIL \w+: ")
DONE = re.compile(r"^\w+ done: (?P<count>\d+) failures$")
TOOL_ERROR = re.compile(r"error|fatal", re.IGNORECASE)


def count_failures(tag, stdout, stderr, returncode):
    """Return the failures of one bench run from its output, printing each line.

    The bench's own lines start with its tag. Its summary must appear once and agree
    with its FAIL lines. Any other line of the tag, a simulator error, anything on
    stderr and a non-zero exit each add a failure.
    """
    failures = 0
    fail_lines = 0
    reported = None
    for line in stdout.splitlines():
        if line.startswith(tag + " "):
            done = DONE.match(line)
            if done:
                if reported is not None:
                    print(f"{tag}: second summary line: {line}")
                    failures += 1
                reported = int(done["count"])
            elif FAIL.match(line):
                fail_lines += 1
            elif not CASE.match(line):
                print(f"{tag}: unparsed line: {line}")
                failures += 1
                continue
            print(line)
        elif TOOL_ERROR.search(line):
            print(f"{tag}: simulator error: {line}")
            failures += 1
        else:
            print(f"{tag}: {line}")
    for line in stderr.splitlines():
        print(f"{tag}: stderr: {line}")
        failures += 1

    if returncode != 0:
        print(f"{tag}: simulator exited with {returncode}")
        failures += 1
    if reported is None:
        print(f"{tag}: no summary line")
        return failures + 1
    if (reported == 0) != (fail_lines == 0):
        print(f"{tag}: summary of {reported} failures disagrees with {fail_lines} FAIL lines")
        failures += 1
    return failures + reported


def run_bench(tag, top, sources, folder):
    """Compile and run one bench, and return (failures, whether it ran to its end)."""
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        print(f"{tag}: missing {', '.join(missing)}")
        return 1, False

    binary = folder / f"{top}.vvp"
    print(f"{tag}: compiling {' '.join(sources)}", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(binary),
         *[str(ROOT / source) for source in sources]],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    for line in (compiled.stdout + compiled.stderr).splitlines():
        print(f"{tag}: iverilog: {line}")
    if compiled.returncode != 0:
        print(f"{tag}: compile failed")
        return 1, False

    print(f"{tag}: running", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        print(f"{tag}: timed out after {TIMEOUT_S} s")
        return 1, False
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)

    failures = count_failures(tag, result.stdout, result.stderr, result.returncode)
    finished = any(DONE.match(line) for line in result.stdout.splitlines()
                   if line.startswith(tag + " "))
    return failures, result.returncode == 0 and finished


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic: working in {folder}", flush=True)

    total = 0
    every_bench_ran = True
    for tag, top, sources in BENCHES:
        count, ran = run_bench(tag, top, sources, folder)
        print(f"{tag}: {count} failures", flush=True)
        total += count
        every_bench_ran = every_bench_ran and ran

    print(f"failures = {total}")
    return 0 if every_bench_ran else 1


if __name__ == "__main__":
    sys.exit(main())
