#!/usr/bin/env python3
"""mod_sine SNDR"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import bitstream, ideal_loop, run_folder, spectrum  # noqa: E402

PERIOD_NS = 625.0
SETTLE_CYCLES = 64
SAMPLE_OFFSET_NS = 312.5
COUNT = 2048
TONE_BIN = 3
AMPLITUDE = 0.5
PHASE_DEG = 0.0
BAND_HZ = 8000.0


def parse(argv):
    parser = argparse.ArgumentParser(
        description="SNDR of the mod_sine bitstream and of the ideal loop on the same record. "
        "The deck drives u(t) = amplitude sin(2 pi tone_bin t / (count period) + phase) from t = 0."
    )
    parser.add_argument("file", nargs="?", default="bits.txt",
                        help="wrdata file of v(bit), relative to $SIGNOFF_DIR (default: bits.txt)")
    parser.add_argument("--period-ns", type=float, default=PERIOD_NS, help="clock period (default: %(default)s)")
    parser.add_argument("--t0-ns", type=float, default=SETTLE_CYCLES * PERIOD_NS + SAMPLE_OFFSET_NS,
                        help="instant of the first counted sample; the cycles before it settle "
                        "(default: %(default)s)")
    parser.add_argument("--count", type=int, default=COUNT, help="samples in the record (default: %(default)s)")
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN,
                        help="tone cycles in the record (default: %(default)s)")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE,
                        help="tone amplitude in full-scale units (default: %(default)s)")
    parser.add_argument("--phase-deg", type=float, default=PHASE_DEG,
                        help="tone phase at t = 0, as in a SIN source (default: %(default)s)")
    parser.add_argument("--band-hz", type=float, default=BAND_HZ, help="band edge (default: %(default)s)")
    parser.add_argument("--vdd", type=float, help="supply for the logic levels (default: $SIGNOFF_VDD)")
    return parser.parse_args(argv)


def measure(args):
    period = args.period_ns * 1e-9
    t0 = args.t0_ns * 1e-9
    fs = 1.0 / period

    # settle the ideal loop for the whole cycles that precede t0
    settle = int(math.floor(args.t0_ns / args.period_ns + 1e-9))
    path = run_folder.resolve(args.file)
    vdd = run_folder.supply(args.vdd)

    # read the circuit's bitstream
    print(f"mod_sine_post: reading {args.count} bits from {path}, skipping {settle} cycles", file=sys.stderr)
    bits = bitstream.read_bits(path, t0, period, args.count, vdd)
    sndr = spectrum.sndr_db(bits, args.tone_bin, fs, args.band_hz)

    # run the ideal loop on the same record
    print(f"mod_sine_post: running the ideal loop, tone bin {args.tone_bin}", file=sys.stderr)
    ideal_bits = ideal_loop.record(args.count, args.tone_bin, args.amplitude, math.radians(args.phase_deg), settle)
    sndr_ideal = spectrum.sndr_db(ideal_bits, args.tone_bin, fs, args.band_hz)
    return sndr, sndr_ideal


def main(argv=None):
    args = parse(argv)
    try:
        sndr, sndr_ideal = measure(args)
    except (OSError, ValueError) as error:
        print(f"mod_sine_post: error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_ideal_db = {sndr_ideal:.2f}")
    print(f"cycles = {args.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
