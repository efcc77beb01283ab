#!/usr/bin/env python3
"""Model SQNR against the chop transition's state loss"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import model_run, spectrum  # noqa: E402

CYCLES = 65536
FIRST = 64
TONE_BIN = 41
AMPLITUDE = 0.5            # -6 dBFS
FS = 1.6e6
CHOP_PERIOD = 16
LOSSES_PCT = [0.0, 0.05, 0.1, 0.3, 0.7]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "chop_sweep"), help="folder for the runs and the table")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # ideal loop, noise off; the unchopped loop first as the reference
    cases = [("off", 0, 0.0)] + [(f"{loss:g}", CHOP_PERIOD, loss) for loss in LOSSES_PCT]
    rows = []
    for name, period, loss in cases:
        params = {"chop_period": period, "chop_loss": loss / 100.0, "seed": 1}
        bits, _ = model_run.run_model(out / f"loss_{name}", params, CYCLES, FIRST, bin=TONE_BIN, amplitude=AMPLITUDE)
        sqnr = spectrum.sndr_db([2 * bit - 1 for bit in bits], TONE_BIN, FS)
        rows.append((period, loss, sqnr))
        print(f"chop_sweep: chop period {period}, loss {loss:g} %: SQNR {sqnr:.2f} dB", flush=True)

    # table
    with open(out / "sqnr.csv", "w", newline="") as file:
        csv.writer(file).writerows([("chop_period", "loss_pct", "sqnr_db"), *rows])
    lines = ["| Chop period (cycles) | Loss a transition (%) | SQNR (dB) |", "|---|---|---|"]
    lines += [f"| {'none' if period == 0 else period} | {'-' if period == 0 else f'{loss:g}'} | {sqnr:.1f} |"
              for period, loss, sqnr in rows]
    (out / "sqnr.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"chop_sweep: table in {out / 'sqnr.md'}")


if __name__ == "__main__":
    main()
