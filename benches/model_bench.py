#!/usr/bin/env python3
"""Model SNDR at one corner"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import model_params, model_run, spectrum  # noqa: E402

CYCLES = 65536
FIRST = 64
TONE_BIN = 41              # 1.0 kHz, odd, so the record shares no factor with it
AMPLITUDE = 0.5            # -6 dBFS
FS = 1.6e6


def main():
    folder, header, netlist, temp = model_run.environment()
    results = model_run.simulate_blocks(folder, header, netlist)
    params, terms = model_run.parameters(results, temp)
    bits, _ = model_run.run_model(folder / "model", params, CYCLES, FIRST, bin=TONE_BIN, amplitude=AMPLITUDE)
    sndr = spectrum.sndr_db([2 * bit - 1 for bit in bits], TONE_BIN, FS)

    # parameters and the noise estimate
    for name in ("settle1", "leak1", "offset1", "noise1"):
        print(f"{name} = {params[name]:.6e}")
    print("noise is an estimate from .noise and kT/C, not a transient noise simulation")
    for name, term in zip(("ktc", "amp_inband", "amp_wideband"), terms):
        print(f"noise_{name}_uv = {1e6 * math.sqrt(term / model_params.OSR):.3f}")
    print(f"noise_snr_estimate_db = {model_params.noise_snr_db(params['noise1']):.3f}")
    print(f"sndr_db = {sndr:.3f}")


if __name__ == "__main__":
    main()
