#!/usr/bin/env python3
"""Model sweeps: SNDR against input level, density against DC input, overload recovery"""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import agreement, model_params, model_run, recovery, run_report, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CYCLES = 65536
TONE_BIN = 41
FS = 1.6e6
PERIOD = 625e-9
LEVELS_DBFS = list(range(-80, -5, 5)) + [-6, -3, -2, -1, 0]
DC_INPUTS = [round(-1.0 + 0.1 * k, 2) for k in range(21)]
DC_FIRST = 32
DC_COUNT = 256

# overload record, the same cycles as benches/overload.sp
RECORD = 300
TONE_CYCLES = 100
BURST_FROM = 121
BURST_CYCLES = 64
BURST_LEVEL = 1.5
REFERENCE = 4000
ENVELOPE_FROM = 21


def model_folder(runs, corner):
    return runs / f"model_{corner}" / "spec" / "model" / corner / "model"


def overload_model(folder, params, compiled):
    """Return the envelope of a -6 dBFS record without the burst, and the burst record's states."""
    _, reference = model_run.run_model(folder / "reference", params, REFERENCE, 1, compiled=compiled,
                                       bin=REFERENCE // TONE_CYCLES, amplitude=0.5, states="states.txt")
    _, burst = model_run.run_model(folder / "burst", params, RECORD, 1, compiled=compiled,
                                   bin=RECORD // TONE_CYCLES, amplitude=0.5, burst_from=BURST_FROM,
                                   burst_cycles=BURST_CYCLES, burst_level=BURST_LEVEL, states="states.txt")
    return recovery.envelope(reference[ENVELOPE_FROM - 1:]), burst


def describe(cycles):
    return "not recovered within the record" if cycles is None else f"{cycles}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "sweep"),
                        help="folder of the model bench runs (model_CORNER) and the transistor overload run (overload_tt)")
    parser.add_argument("--times", help="'name seconds' lines of the runs, for the record")
    parser.add_argument("--failed", default="", help="runs of the target that failed, recorded and failing this script")
    args = parser.parse_args()
    runs = Path(args.runs)
    times = run_report.run_times(args.times)
    failed = args.failed.split()
    compiled = model_run.compile_model(runs / "compiled")

    # parameters of every corner
    params = {}
    for corner in CORNERS:
        path = model_folder(runs, corner) / "params.txt"
        if not path.is_file():
            sys.exit(f"sweep: {path} missing; run `make sweep`, which runs the model bench at every corner first")
        params[corner] = model_params.read(path)
        print(f"sweep: {corner} parameters from {path}", flush=True)

    # SNDR against input level, every corner
    levels = {}
    for corner in CORNERS:
        rows = []
        for level in LEVELS_DBFS:
            amplitude = 10.0 ** (level / 20.0)
            bits, _ = model_run.run_model(runs / corner / "level", params[corner], CYCLES, 64, compiled=compiled,
                                          bin=TONE_BIN, amplitude=amplitude)
            try:
                sndr = spectrum.sndr_db([2 * bit - 1 for bit in bits], TONE_BIN, FS)
            except ValueError as error:
                print(f"sweep: {corner} {level} dBFS: {error}", flush=True)
                sndr = math.nan
            rows.append((level, sndr))
            print(f"sweep: {corner} {level:+d} dBFS: SNDR {sndr:.2f} dB", flush=True)
        levels[corner] = rows
        name = "level.csv" if corner == "tt" else f"level_{corner}.csv"
        with open(runs / name, "w", newline="") as file:
            csv.writer(file).writerows([("level_dbfs", "sndr_db"), *rows])

    # density against DC input over the 256 counted cycles, typical
    dc_rows = []
    for u in DC_INPUTS:
        bits, _ = model_run.run_model(runs / "tt" / "dc", params["tt"], DC_COUNT, DC_FIRST, compiled=compiled, dc=u)
        dc_rows.append((u, sum(bits) / DC_COUNT))
    with open(runs / "dc.csv", "w", newline="") as file:
        csv.writer(file).writerows([("u", "density"), *dc_rows])

    # overload burst and recovery, model at every corner
    after = BURST_FROM + BURST_CYCLES - 1
    overload = {}
    for corner in CORNERS:
        bounds, burst = overload_model(runs / corner / "overload", params[corner], compiled)
        overload[corner] = (bounds, burst, recovery.recovery_cycles(burst, bounds, after))
        print(f"sweep: {corner} overload: recovery {describe(overload[corner][2])} cycles", flush=True)

    # the same record on transistors at tt, against the tt model's envelope
    states = runs / "overload_tt" / "spec" / "overload" / "tt" / "states.txt"
    try:
        y1, y2 = agreement.read_states(states, 1.25 * PERIOD, PERIOD, RECORD)
    except (OSError, ValueError) as error:
        print(f"sweep: tt overload on transistors: {error}", flush=True)
        transistor, transistor_cycles = None, None
        if "overload_tt" not in failed:
            failed.append("overload_tt")
    else:
        transistor = list(zip(y1, y2))
        transistor_cycles = recovery.recovery_cycles(transistor, overload["tt"][0], after)
        print(f"sweep: tt overload on transistors: recovery {describe(transistor_cycles)} cycles", flush=True)
    with open(runs / "overload.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(("cycle", *[f"{name}_{corner}" for corner in CORNERS for name in ("y1", "y2")],
                         "y1_transistors_tt", "y2_transistors_tt"))
        for index in range(RECORD):
            measured = ("", "") if transistor is None else (f"{transistor[index][0]:.6f}", f"{transistor[index][1]:.6f}")
            writer.writerow((index + 1, *[f"{overload[corner][1][index][k]:.6f}" for corner in CORNERS for k in (0, 1)],
                             *measured))
    print(f"sweep: records in {runs}")

    # record for the documents, misses too
    def shown(path):
        return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path

    def cell(sndr):
        return "no result" if math.isnan(sndr) else f"{sndr:.1f}"

    lines = ["# Model sweeps", "",
             "This file is written by model/sweep.py at the end of `make sweep`, which first runs the transistor "
             "overload deck at tt and then the model bench at every corner. The model's noise is an estimate from "
             ".noise and kT/C, drawn with seed 1 here. The capacitors take the MIM values of each corner.", "",
             f"The records below come from the runs in {shown(runs)}" +
             (" (" + ", ".join(f"{name} {seconds / 60:.1f} min" for name, seconds in times) + ")" if times else "") +
             ".", "",
             *([f"These runs failed: {', '.join(failed)}. Their rows below say so, and `make sweep` failed."] +
               [""] if failed else []),
             "## SNDR against input level", "",
             f"Each level is a {CYCLES}-cycle record of a tone in bin {TONE_BIN} (1.0 kHz), Hann-windowed, 8 kHz band. "
             "Parameters come from the model bench runs " +
             ", ".join(f"{shown(model_folder(runs, corner) / 'params.txt')}" for corner in CORNERS) + ".", "",
             "| Level (dBFS) | " + " | ".join(f"SNDR {corner} (dB)" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for index, level in enumerate(LEVELS_DBFS):
        lines.append(f"| {level} | " + " | ".join(cell(levels[corner][index][1]) for corner in CORNERS) + " |")
    lines += ["", "## Density against DC input", "",
              f"Density over {DC_COUNT} cycles from cycle {DC_FIRST}, at tt:", "",
              "| u | density | (1 + u)/2 |", "|---|---|---|"]
    lines += [f"| {u:+.1f} | {density:.4f} | {(1 + u) / 2:.4f} |" for u, density in dc_rows]
    lines += ["", "## Overload recovery", "",
              f"The record runs {RECORD} cycles from reset with a -6 dBFS tone of {TONE_CYCLES} cycles a period (16 kHz). "
              f"In cycles {BURST_FROM} to {after} the input is held at +{BURST_LEVEL} of full scale instead. "
              "The model clips each state where the first of its amplifier's outputs stops (amp_dc, with the input 0.3 V either "
              "side of the trip point), and keeps the gain of 1 between where the gain falls to 1 and that rail.", "",
              f"The recovery is the count of cycles from cycle {after + 1}, the first after the burst, to the first cycle "
              "from which both y1 and y2 stay inside their envelope to the end of the record. The envelope is the "
              f"lowest and highest value that each state takes in the same corner's model over a {REFERENCE}-cycle "
              f"record of the same tone without the burst, from cycle {ENVELOPE_FROM}. The transistor run is judged "
              "against the tt model's envelope.", "",
              "| Run | y1 envelope | y2 envelope | Largest y1 and y2 after the burst's start | Recovery (cycles) |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        bounds, burst, cycles = overload[corner]
        peak = [max(abs(row[k]) for row in burst[BURST_FROM - 1:]) for k in (0, 1)]
        lines.append(f"| model, {corner} | {bounds[0][0]:+.3f} to {bounds[0][1]:+.3f} | {bounds[1][0]:+.3f} to "
                     f"{bounds[1][1]:+.3f} | {peak[0]:.3f}, {peak[1]:.3f} | {describe(cycles)} |")
    bounds = overload["tt"][0]
    if transistor is None:
        lines.append(f"| transistors, tt ({shown(states.parent)}) | {bounds[0][0]:+.3f} to {bounds[0][1]:+.3f} | "
                     f"{bounds[1][0]:+.3f} to {bounds[1][1]:+.3f} | no record | failed, the run wrote no states |")
    else:
        peak = [max(abs(row[k]) for row in transistor[BURST_FROM - 1:]) for k in (0, 1)]
        lines.append(f"| transistors, tt ({shown(states)}) | {bounds[0][0]:+.3f} to {bounds[0][1]:+.3f} | "
                     f"{bounds[1][0]:+.3f} to {bounds[1][1]:+.3f} | {peak[0]:.3f}, {peak[1]:.3f} | "
                     f"{describe(transistor_cycles)} |")
    lines += ["", "States are differential, in units of the 0.8 V reference, read each cycle a quarter period after "
              "the rising clock edge on transistors and at the rising edge in the model. The transistor run is "
              "crossings/prindel_crossings.toml's overload bench (benches/overload.sp), first integrator and "
              "amplifiers extracted, noiseless."]
    (ROOT / "doc" / "model-sweep.md").write_text("\n".join(lines) + "\n")
    print("sweep: doc/model-sweep.md written")
    missing = [f"{corner} {level} dBFS" for corner in CORNERS for level, sndr in levels[corner] if math.isnan(sndr)]
    if missing:
        print(f"sweep: no SNDR at {', '.join(missing)}")
    if failed:
        print(f"sweep: failed runs: {', '.join(failed)}")
    return 1 if missing or failed else 0


if __name__ == "__main__":
    sys.exit(main())
