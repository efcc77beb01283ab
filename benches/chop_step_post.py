#!/usr/bin/env python3
"""chop_step state loss"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import run_folder  # noqa: E402

NAMES = [f"y_{instant}_{polarity}{copy}" for polarity in ("pos", "neg") for copy in ("", "_held")
         for instant in ("before", "after")]
LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
MIN_SPAN_V = 0.2
HELD_SWING_V = 1.0


def read_values(path):
    """Return the values the deck printed, by name; raise on a missing, repeated or garbled one."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        name, text = match.groups()
        if name in values:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    missing = [name for name in NAMES + ["held_s_min", "held_c_max"] if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def state_loss(values):
    """Return the share of y1 lost at the transition and the part common to both polarities (V).

    Each polarity's change across the transition is taken less its held copy's
    change over the same interval. The part that follows y1 is the slope of
    that change against y1 between the two polarities, negated, so a loss is
    positive. The rest is the common part.
    """
    change = {}
    level = {}
    for polarity in ("pos", "neg"):
        moved = values[f"y_after_{polarity}"] - values[f"y_before_{polarity}"]
        held = values[f"y_after_{polarity}_held"] - values[f"y_before_{polarity}_held"]
        change[polarity] = moved - held
        level[polarity] = values[f"y_before_{polarity}"]
    if values["held_s_min"] - values["held_c_max"] < HELD_SWING_V:
        raise ValueError("the held copy's chopper left its straight state")
    span = level["pos"] - level["neg"]
    if span < MIN_SPAN_V:
        raise ValueError(f"y1 spans {span:.4f} V between the polarities, at least {MIN_SPAN_V} V needed")
    loss = -(change["pos"] - change["neg"]) / span
    common = change["pos"] + loss * level["pos"]
    return loss, common


def main(argv=None):
    parser = argparse.ArgumentParser(description="Share of y1 lost at one chop transition.")
    parser.add_argument("file", nargs="?", default="chop_step.txt",
                        help="values printed by the deck, relative to $SIGNOFF_DIR (default: %(default)s)")
    args = parser.parse_args(argv)
    path = run_folder.resolve(args.file)
    try:
        print(f"chop_step_post: reading {path}", file=sys.stderr)
        values = read_values(path)
        loss, common = state_loss(values)
    except (OSError, ValueError) as error:
        print(f"chop_step_post: error: {error}", file=sys.stderr)
        return 1
    print(f"y1_pos_v = {values['y_before_pos']:.5f}")
    print(f"y1_neg_v = {values['y_before_neg']:.5f}")
    print(f"chop_loss_pct = {100.0 * loss:.4f}")
    print(f"chop_common_mv = {1000.0 * common:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
