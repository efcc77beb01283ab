#!/usr/bin/env python3
"""mod_dc bitstream density"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import bitstream, run_folder, spectrum  # noqa: E402

PERIOD_NS = 625.0
SETTLE_CYCLES = 32
SAMPLE_OFFSET_NS = 312.5
COUNT = 256


def parse(argv):
    parser = argparse.ArgumentParser(description="Density of ones in the mod_dc bitstream.")
    parser.add_argument("file", nargs="?", default="bits.txt",
                        help="wrdata file of v(bit), relative to $SIGNOFF_DIR (default: bits.txt)")
    parser.add_argument("--period-ns", type=float, default=PERIOD_NS, help="clock period (default: %(default)s)")
    parser.add_argument("--t0-ns", type=float, default=SETTLE_CYCLES * PERIOD_NS + SAMPLE_OFFSET_NS,
                        help="instant of the first counted sample (default: %(default)s)")
    parser.add_argument("--count", type=int, default=COUNT, help="samples counted (default: %(default)s)")
    parser.add_argument("--vdd", type=float, help="supply for the logic levels (default: $SIGNOFF_VDD)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    path = run_folder.resolve(args.file)
    try:
        vdd = run_folder.supply(args.vdd)
        # read and count the bitstream
        print(f"mod_dc_post: reading {args.count} bits from {path}", file=sys.stderr)
        bits = bitstream.read_bits(path, args.t0_ns * 1e-9, args.period_ns * 1e-9, args.count, vdd)
        density = spectrum.density(bits)
    except (OSError, ValueError) as error:
        print(f"mod_dc_post: error: {error}", file=sys.stderr)
        return 1

    print(f"density = {density:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
