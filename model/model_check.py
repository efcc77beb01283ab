#!/usr/bin/env python3
"""Model against transistors on the mod_sine record at ss_cold and ff_hot"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import agreement, bitstream, ideal_loop, model_check, model_params, model_run, run_report, spectrum  # noqa: E402

CORNERS = ("ss_cold", "ff_hot")
PERIOD = 625e-9
FS = 1.0 / PERIOD
SETTLE = 64
COUNT = 2048
LAST = SETTLE + COUNT      # cycles 1 .. LAST drive the model
TONE_BIN = 3
AMPLITUDE = 0.5
PHASE_DEG = 45.0
AGREE_READ_AT = 0.25       # the agree bench's instant, for comparison
READ_NS = 1e9 * model_check.READ_AT * PERIOD
MARGIN_MIN_DB = 6.0
TERMS = (("sample", "sample_"), ("settle", "settle1_"))


def supply(run):
    """Return the supply of a transistor run from its deck."""
    found = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", (run / "run.sp").read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"{run / 'run.sp'}: no .param vdd line")
    return float(found.group(1))


def one_step(folder, params, compiled, run, read_at, vdd):
    """Return the model's and the transistors' y1 after each counted cycle, states read at read_at."""
    instants = (1 + read_at + np.arange(LAST)) * PERIOD
    y1, y2 = agreement.read_states(run / "states.txt", instants[0], PERIOD, LAST)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decisions.txt").write_text("".join(f"{bit}\n" for bit in agreement.decisions(
        run / "bits.txt", PERIOD, LAST, vdd)))
    (folder / "anchors.txt").write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(y1, y2)))
    _, states = model_run.run_model(folder, params, COUNT, SETTLE + 1, compiled=compiled, bin=TONE_BIN,
                                    amplitude=AMPLITUDE, phase=PHASE_DEG, decisions="decisions.txt",
                                    anchors="anchors.txt", states="states.txt")
    return [row[0] for row in states], y1[SETTLE:LAST], [row[1] for row in states], y2[SETTLE:LAST]


def check_corner(runs, corner, compiled):
    """Return the figures of one corner, or raise on a missing or unreadable run."""
    run = runs / "transistors" / "spec" / "model_check" / corner
    params_path = runs / f"model_{corner}" / "spec" / "model" / corner / "model" / "params.txt"
    for path in (run / "bits.txt", run / "states.txt", run / "phases.txt", params_path):
        if not path.is_file():
            raise FileNotFoundError(f"{path} missing; `make model-check` runs both benches first")
    vdd = supply(run)
    params = dict(model_params.read(params_path), noise1=0.0)
    work = runs / "check" / corner

    # read instants against the phases
    print(f"model_check: {corner}: phases of {run}", flush=True)
    leads = model_check.check_instants(run / "phases.txt",
                                       (1 + model_check.READ_AT + np.arange(LAST)) * PERIOD, vdd)

    # one step a cycle from the transistors' states and decisions, noise off
    model_y1, transistor_y1, model_y2, transistor_y2 = one_step(work / "steps", params, compiled, run,
                                                                model_check.READ_AT, vdd)
    bits = bitstream.read_bits(run / "bits.txt", (SETTLE + 0.5) * PERIOD, PERIOD, COUNT, vdd)
    error = model_check.step_error(model_y1, transistor_y1, params["a1"])
    figures = model_check.margin(error, bits, TONE_BIN, FS)

    # the same at the agree bench's instant
    early = one_step(work / "steps_early", params, compiled, run, AGREE_READ_AT, vdd)
    early_figures = model_check.margin(model_check.step_error(early[0], early[1], params["a1"]), bits, TONE_BIN, FS)

    # the same with one table of the first integrator set to zero, to show which term sets the margin
    without = {}
    for term, prefix in TERMS:
        bare = {name: (0.0 if name.startswith(prefix) else value) for name, value in params.items()}
        steps = one_step(work / f"steps_no_{term}", bare, compiled, run, model_check.READ_AT, vdd)
        without[term] = model_check.margin(model_check.step_error(steps[0], steps[1], params["a1"]), bits,
                                           TONE_BIN, FS)["margin_db"]

    # closed loop on the same record and tone
    model_bits, _ = model_run.run_model(work / "closed", params, COUNT, SETTLE, compiled=compiled, bin=TONE_BIN,
                                        amplitude=AMPLITUDE, phase=PHASE_DEG)
    ideal = ideal_loop.record(COUNT, TONE_BIN, AMPLITUDE, math.radians(PHASE_DEG), SETTLE)
    reads = (1 + model_check.READ_AT + np.arange(LAST)) * PERIOD
    decided_y2 = agreement.states_at(run / "states.txt", model_check.before_phi1(run / "phases.txt", reads, vdd))[1]
    held_y2 = agreement.states_at(run / "states.txt", reads)[1]
    figures.update(
        y1_early_pct=agreement.rms_difference_pct(early[1], transistor_y1),
        y2_decision_pct=agreement.rms_difference_pct(decided_y2, held_y2),
        read_lead_ns=(1e9 * leads.min(), 1e9 * leads.max()),
        early_margin_db=early_figures["margin_db"],
        without=without,
        y1_rms_pct=agreement.rms_difference_pct(model_y1, transistor_y1),
        y2_rms_pct=agreement.rms_difference_pct(model_y2, transistor_y2),
        sndr_transistors_db=spectrum.sndr_db(bits, TONE_BIN, FS),
        sndr_model_db=spectrum.sndr_db([2 * bit - 1 for bit in model_bits], TONE_BIN, FS),
        sndr_ideal_db=spectrum.sndr_db(ideal, TONE_BIN, FS),
        a1=params["a1"], run=run, params=params_path,
    )
    return figures


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(results, times):
    """Return doc/model-check.md for the corners' figures."""
    lines = [
        "# Model check on the sine record", "",
        "This file is written by model/model_check.py at the end of `make model-check`. Do not edit it by hand.", "",
        "The check restarts the model every cycle from the transistors' y1 and y2, gives it the transistors' "
        "decision, and turns its noise off. The record is that of mod_sine: a -6 dBFS tone in bin 3 (2343.75 Hz) "
        "at 45 degrees, 64 settling and 2048 counted cycles, on the same fixture, with the first integrator and "
        "both amplifiers extracted and the rest schematic (benches/model_check.sp in "
        "crossings/prindel_crossings.toml). The model's parameters come from the model bench at the same corner. "
        "The step error is the model's next y1 less the transistors', divided by a1, which refers it to the "
        "input. It is windowed like the bitstream (periodic Hann), and its power in the SNDR's noise bins "
        "(bins 2 to 10 without the tone's three) must lie at least 6 dB below the transistors' in-band noise and "
        "distortion in the same bins.", "",
        "| Corner | Margin (dB) | Step error in band (dBFS) | Transistors' noise and distortion (dBFS) | "
        "SNDR, transistors (dB) | SNDR, model, noise off (dB) | SNDR, ideal loop (dB) | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    good = {corner: figures for corner, figures in results.items() if not isinstance(figures, Exception)}
    for corner, figures in results.items():
        if corner not in good:
            lines.append(f"| {corner} | no result | | | | | | failed: {figures} |")
            continue
        verdict = "met" if figures["margin_db"] >= MARGIN_MIN_DB else "missed"
        lines.append(f"| {corner} | {figures['margin_db']:.1f} | {figures['error_dbfs']:.1f} | "
                     f"{figures['noise_dbfs']:.1f} | {figures['sndr_transistors_db']:.1f} | "
                     f"{figures['sndr_model_db']:.1f} | {figures['sndr_ideal_db']:.1f} | {verdict} |")
    lines += ["", "The transistors' SNDR is that of the record's own bitstream (the transistor run below). The "
              "model's is its own closed loop on the same record and tone with the same corner's parameters, and "
              "the ideal loop's is the difference equation's with the same tone and settling, as mod_sine's post "
              "script computes it. One 2048-cycle SNDR spreads by about 2.6 dB (1 sigma), so these three figures "
              "are shown beside the margin and do not judge the model.", "",
              "## Runs", "",
              "| Corner | Transistor run | Model parameters | a1 |",
              "|---|---|---|---|"]
    for corner, figures in good.items():
        lines.append(f"| {corner} | {shown(figures['run'])} | {shown(figures['params'])} | {figures['a1']:.5f} |")
    if times:
        lines += ["", "Run times of the last `make model-check`: " +
                  ", ".join(f"{name} {seconds / 60:.1f} min" for name, seconds in times) + "."]
    lines += ["", "## Terms", "",
              "The margin is computed again with one of the first integrator's tables set to zero, so that you can "
              "see which term the result rests on.", "",
              "| Corner | Margin (dB) | Sampling table set to zero (dB) | Settling table set to zero (dB) | "
              "Step error's tone bins (dBFS) | DC bins (dBFS) |",
              "|---|---|---|---|---|---|"]
    for corner, figures in good.items():
        lines.append(f"| {corner} | {figures['margin_db']:.1f} | {figures['without']['sample']:.1f} | "
                     f"{figures['without']['settle']:.1f} | {figures['error_tone_dbfs']:.1f} | "
                     f"{figures['error_dc_dbfs']:.1f} |")
    lines += ["", "The tone's and DC bins are left out of the margin, because a gain or offset difference "
              "between model and transistors moves only those bins and no SNDR figure counts them.", "",
              "## Reading the states", "",
              f"Each state is read {READ_NS:.2f} ns after the rising clock edge, in phi1 with phi2e low and at "
              f"most {model_check.LEAD_MAX * 1e9:.0f} ns before phi1e falls, and the check fails unless every read "
              "instant of the record lies so against the run's own phi1e and phi2e. Cs2 takes y1 when phi1e "
              "falls, so y1 there is the state that the second integrator samples and that the next integration "
              "starts from. The comparator decides on y2 at the rising edge of phi1, while the second integrator "
              "holds, and y2 is read later in the same phase. The table compares these reads with the agree "
              "bench's instant, a quarter period after the rising edge, and y2 with its value 1 ns before phi1e "
              "rises, just ahead of the decision.", "",
              "| Corner | Read ahead of phi1e's fall (ns) | y1 at 0.25 T less y1 at the read, RMS (% of reference) | "
              "Margin with states read at 0.25 T (dB) | y2 before phi1e rises less y2 at the read, RMS (% of reference) | "
              "y1 step RMS (% of reference) | y2 step RMS (% of reference) |",
              "|---|---|---|---|---|---|---|"]
    for corner, figures in good.items():
        low, high = figures["read_lead_ns"]
        lines.append(f"| {corner} | {low:.1f} to {high:.1f} | {figures['y1_early_pct']:.4f} | "
                     f"{figures['early_margin_db']:.1f} | {figures['y2_decision_pct']:.4f} | "
                     f"{figures['y1_rms_pct']:.4f} | {figures['y2_rms_pct']:.4f} |")
    return "\n".join(lines) + "\n"


def missed(results):
    """Return the corners that failed or whose margin is under MARGIN_MIN_DB."""
    return [corner for corner, figures in results.items()
            if isinstance(figures, Exception) or not figures["margin_db"] >= MARGIN_MIN_DB]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "model-check"),
                        help="folder of the transistor runs (transistors) and the model bench runs (model_CORNER)")
    parser.add_argument("--times", help="'name seconds' lines of the runs, for the record")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "model-check.md"), help="record to write")
    args = parser.parse_args()
    runs = Path(args.runs)
    compiled = model_run.compile_model(runs / "check" / "compiled")

    results = {}
    for corner in CORNERS:
        try:
            results[corner] = check_corner(runs, corner, compiled)
        except (OSError, ValueError, subprocess.CalledProcessError, model_run.ModelError) as error:
            print(f"model_check: {corner}: error: {error}", flush=True)
            results[corner] = error
            continue
        figures = results[corner]
        print(f"model_check {corner}: margin_db = {figures['margin_db']:.2f}, step error {figures['error_dbfs']:.1f} "
              f"dBFS against noise and distortion {figures['noise_dbfs']:.1f} dBFS; SNDR transistors "
              f"{figures['sndr_transistors_db']:.2f}, model {figures['sndr_model_db']:.2f}, ideal "
              f"{figures['sndr_ideal_db']:.2f} dB", flush=True)

    try:
        times, timed = run_report.run_times(args.times), True
    except (OSError, ValueError) as error:
        print(f"model_check: error: {error}", flush=True)
        times, timed = [], False
    Path(args.doc).write_text(report(results, times))
    print(f"model_check: {shown(args.doc)} written")
    failed = missed(results) + ([] if timed else ["run times"])
    if failed:
        print(f"model_check: failed or under {MARGIN_MIN_DB:.0f} dB: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
