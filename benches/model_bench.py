#!/usr/bin/env python3
"""Model SNDR at one corner"""

import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import model_params, model_run, spectrum  # noqa: E402

CYCLES = 65536
FIRST = 64
TONE_BIN = 41              # 1.0 kHz, odd, so the record shares no factor with it
AMPLITUDE = 0.5            # -6 dBFS
FS = 1.6e6
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)


def main():
    folder, header, netlist, temp = model_run.environment()
    results = model_run.simulate_blocks(folder, header, netlist)
    params, terms = model_run.parameters(results, temp, header)

    # one record a noise seed, on one compiled model; params.txt keeps seed 1 for the sweeps
    compiled = model_run.compile_model(folder / "model")
    model_params.write(dict(params, seed=SEEDS[0]), folder / "model" / "params.txt")
    jobs = [(folder / "model" / f"seed{seed}", dict(params, seed=seed)) for seed in SEEDS]
    records = model_run.run_models(jobs, CYCLES, FIRST, compiled, bin=TONE_BIN, amplitude=AMPLITUDE)
    sndrs = []
    for seed, bits in zip(SEEDS, records):
        sndrs.append(spectrum.sndr_db([2 * bit - 1 for bit in bits], TONE_BIN, FS))
        print(f"model_bench: seed {seed}: SNDR {sndrs[-1]:.3f} dB", flush=True)

    # parameters, capacitors and the noise estimate
    for name in ("leak1", "offset1", "noise1"):
        print(f"{name} = {params[name]:.6e}")
    for index, size in enumerate(model_params.SETTLE_SIZES):
        print(f"model_bench: settling share left for a step of u - v = {size}: {params[f'settle1_{index}']:.3e}")
    print("leak1 comes from an upper bound of the leak (DC points through gmin stepping)")
    print(f"capacitors at the corner's MIM values: a2 {params['a2']:.4f}, b2 {params['b2']:.4f}, "
          f"node1 {params['node1']:.4f}, node2 {params['node2']:.4f}")
    print("noise is an estimate from .noise and kT/C, not a transient noise simulation")
    for name, term in zip(("ktc", "amp_inband", "amp_wideband"), terms):
        print(f"noise_{name}_uv = {1e6 * math.sqrt(term / model_params.OSR):.3f}")
    print(f"noise_snr_estimate_db = {model_params.noise_snr_db(params['noise1']):.3f}")

    # the row judges the lowest seed
    print(f"sndr_mean_db = {statistics.fmean(sndrs):.3f}")
    print(f"sndr_spread_db = {max(sndrs) - min(sndrs):.3f}")
    print(f"sndr_db = {min(sndrs):.3f}")


if __name__ == "__main__":
    main()
