#!/usr/bin/env python3
"""Model against transistors at DC inputs"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import agreement, bitstream, model_run, spice_run  # noqa: E402

INPUTS = (-0.5, 0.0, 0.5)
PERIOD = 625e-9
FIRST = 32                 # cycles to settle before the counted ones
COUNT = 256
LAST = FIRST + COUNT       # cycles 1 .. LAST drive the model's integrators


def main():
    folder, header, netlist, temp = model_run.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block decks and the three transistor records, all at once
    names = {u: f"u{u:+.1f}" for u in INPUTS}
    records = [(ROOT / "benches" / "agree_dc.sp", folder / f"core_{names[u]}", (), [f".param agree_u={u}"])
               for u in INPUTS]
    values = spice_run.run_all(model_run.block_jobs(folder) + records, header, netlist)
    results = dict(zip(model_run.BLOCKS, values))
    params, _ = model_run.parameters(results, temp)

    # The transient is noiseless, so the model runs without its noise here.
    params["noise1"] = 0.0

    density_errors, y1_errors, y2_errors = [], [], []
    for u in INPUTS:
        name = names[u]

        # transistors
        run = folder / f"core_{name}"
        transistor_bits = bitstream.read_bits(run / "bits.txt", (FIRST + 0.5) * PERIOD, PERIOD, COUNT, vdd)
        y1, y2 = agreement.read_states(run / "states.txt", (FIRST + 0.25) * PERIOD, PERIOD, COUNT)
        decided = agreement.decisions(run / "bits.txt", PERIOD, LAST, vdd)
        anchor1, anchor2 = agreement.read_states(run / "states.txt", 1.25 * PERIOD, PERIOD, LAST)

        # model on its own, then one step a cycle from the transistors' states and decisions
        model_bits, _ = model_run.run_model(folder / f"model_{name}", params, COUNT, FIRST, dc=u)
        steps = folder / f"states_{name}"
        steps.mkdir(exist_ok=True)
        (steps / "decisions.txt").write_text("".join(f"{bit}\n" for bit in decided))
        (steps / "anchors.txt").write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(anchor1, anchor2)))
        _, states = model_run.run_model(steps, params, COUNT, FIRST, dc=u, decisions="decisions.txt",
                                        anchors="anchors.txt", states="states.txt")

        density_errors.append(agreement.density_error_pct(transistor_bits, model_bits))
        y1_errors.append(agreement.rms_difference_pct([row[0] for row in states], y1))
        y2_errors.append(agreement.rms_difference_pct([row[1] for row in states], y2))
        print(f"agree_bench: u = {u:+.1f}: density {100 * (transistor_bits > 0).mean():.2f} % on transistors, "
              f"{100 * sum(model_bits) / COUNT:.2f} % in the model; one step from the same states, "
              f"y1 differs by {y1_errors[-1]:.3f} % and y2 by {y2_errors[-1]:.3f} % of the reference", flush=True)

    print(f"error_pct_fsr = {max(density_errors):.4f}")
    print(f"state_y1_rms_pct = {max(y1_errors):.4f}")
    print(f"state_y2_rms_pct = {max(y2_errors):.4f}")


if __name__ == "__main__":
    main()
