#!/usr/bin/env python3
"""Transient check of the first integrator's stored noise"""

import concurrent.futures
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import capacitors, model_params, model_run, noise_check, spice_run  # noqa: E402

PERIOD = 625e-9
CYCLES = 64
STEP = 2e-9
FIRST_HOLD = 1187.5e-9     # phi1 after the reset, as in the offset bench
SEEDS = {"p": 11, "n": 12}
MAIN_DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[pn]fet\S*)(.*)$", re.I)


def noisy_netlist(text):
    """Return the netlist with a gated source in series with the gates of int1's main inverters.

    Inside prindel_int1 the main inverters are the devices with gate xp and drain or source yp
    (and xn, yn). Their gates move to xpg and xng, which a linear controlled source holds the
    global noise above xp and xn. A behavioural source in that place stopped the noiseless twin
    with a timestep too small at ff_hot.
    """
    lines, inside, moved = [], False, {"p": 0, "n": 0}
    for line in text.splitlines():
        if re.match(r"^\s*\.subckt\s+prindel_int1\b", line, re.I):
            inside = True
        elif inside and re.match(r"^\s*\.ends\b", line, re.I):
            lines += ["enoisep xpg xp noisep 0 1", "enoisen xng xn noisen 0 1"]
            inside = False
        match = MAIN_DEVICE.match(line) if inside else None
        if match:
            name, drain, gate, source, body, model, rest = match.groups()
            for side in "pn":
                if gate == f"x{side}" and f"y{side}" in (drain, source):
                    line = f"{name} {drain} x{side}g {source} {body} {model}{rest}"
                    moved[side] += 1
        lines.append(line)
    if moved["p"] < 2 or moved["p"] != moved["n"]:
        raise spice_run.SimulationError(f"noise check: moved {moved['p']} p and {moved['n']} n gates of int1's main inverters")
    print(f"noise_check: sources on {moved['p']} gates a side", flush=True)
    return "\n".join(lines) + "\n"


def main():
    folder, header, netlist, temp = model_run.environment()

    # amplifier density and the .noise estimate
    density = spice_run.run(ROOT / "benches" / "amp_noise.sp", folder / "amp_noise", header, netlist, ["noise_white_nv"])
    loop = spice_run.run(ROOT / "benches" / "loop_pm.sp", folder / "loop_pm", header, netlist, ["loop_node_noise_uv"])
    first = capacitors.first_integrator(ROOT / "spice" / "prindel_int1.spice")
    white = model_params.first(density, "noise_white_nv")[0] * 1e-9
    node = model_params.first(loop, "loop_node_noise_uv")[0] * 1e-6
    _, _, wideband = model_params.noise_terms(temp, 0.0, node, first["cs1"], first["ccm1"])
    sigma = white / math.sqrt(2.0) / math.sqrt(2.0 * STEP)
    print(f"noise_check: {1e9 * white:.2f} nV/rtHz at the input, {1e3 * sigma:.4f} mV a point a side", flush=True)

    # twin transients, sources scaled by 1 and by 0
    stop = FIRST_HOLD + (CYCLES + 0.2) * PERIOD
    noisy_path = folder / "cells_noisy.spice"
    noisy_path.write_text(noisy_netlist(Path(netlist).read_text()))
    sources = [".global noisep noisen"]
    for side, seed in SEEDS.items():
        time, value = noise_check.sequence(seed, sigma, STEP, stop)
        sources += noise_check.pwl_source(f"vsequence{side}", f"sequence{side}", time, value)
    def transient(label, scale):
        extra = [f".param noise_scale={scale} noise_stop={stop:.6e}"] + sources
        spice_run.run(ROOT / "benches" / "noise_check.sp", folder / label, header, noisy_path,
                      ["noise_check_done"], extra=extra, timeout_s=3600)
        return noise_check.read_waveforms(folder / label / "noise_check.txt")

    # run both twins side by side, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(transient, label, scale) for label, scale in (("noisy", 1), ("quiet", 0))}
        waves = {label: job.result() for label, job in jobs.items()}

    # stored noise against its estimates
    holds = [FIRST_HOLD + k * PERIOD for k in range(CYCLES + 1)]
    vdd = float(max(waves["quiet"]["phi2e"]))
    falls = [t for t in noise_check.falling_edges(waves["quiet"]["time"], waves["quiet"]["phi2e"], vdd / 2)
             if holds[0] < t < holds[-1]]
    found = noise_check.stored_noise(waves["noisy"], waves["quiet"], holds, falls,
                                     first["cs1"], first["ccm1"], first["cf1"])
    a1 = first["a1"]
    print("noise is an estimate from .noise and kT/C; this transient checks its wideband referral "
          "with white gate sources sized from .noise")
    print(f"noise_check_cycles = {found['cycles']}")
    print(f"noise_stored_input_uv = {1e6 * found['stored'] / a1:.3f}")
    print(f"noise_node_referral_uv = {1e6 * found['node'] / a1:.3f}")
    print(f"noise_output_referral_uv = {1e6 * found['output'] / a1:.3f}")
    print(f"noise_estimate_wideband_uv = {1e6 * math.sqrt(wideband):.3f}")


if __name__ == "__main__":
    main()
