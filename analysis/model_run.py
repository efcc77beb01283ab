"""Model runs at a corner: block simulations, parameters, Icarus"""

import os
import subprocess
from pathlib import Path

from analysis import capacitors, model_params, spice_run

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = {
    "amp_dc": ["gain_curve_db", "gain_db", "rail_low_v", "rail_high_v", "span_low_v", "span_high_v"],
    "settle": ["settle_step_v", "settle_size", "settle_size_ppm"],
    "sample": ["sample_miss_pct", "sample_level", "sample_after_v"],
    "sample_track": ["sample_track_level", "sample_track_miss_pct"],
    "leak": ["leak_na"],
    "offset": ["offset_mv"],
    "loop_pm": ["loop_node_noise_uv"],
    "amp_noise": ["noise_inband_uv", "noise_white_nv"],
}


class ModelError(RuntimeError):
    """A model run that failed or wrote too little."""


def environment():
    """Return the run folder, header, netlist and temperature that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise ModelError(f"{missing} is not set; run the bench through signoff") from None


def block_jobs(folder):
    """Return the spice_run jobs of the block decks, each in its own folder under folder."""
    return [(ROOT / "benches" / f"{name}.sp", Path(folder) / name, required) for name, required in BLOCKS.items()]


def simulate_blocks(folder, header, netlist):
    """Run the block decks at this corner, all at once, and return their printed values by deck."""
    return dict(zip(BLOCKS, spice_run.run_all(block_jobs(folder), header, netlist)))


def parameters(results, temp, header=None):
    """Return the model's parameters and its noise terms (V^2) from the capacitors and the block runs.

    The capacitors take the MIM values of the header's corner, or the kit's nominal ones without a header.
    """
    mim = capacitors.NOMINAL if header is None else capacitors.corner_mim(header)
    first = capacitors.first_integrator(ROOT / "spice" / "prindel_int1.spice", mim)
    params = {"node1": first["node1"]}
    params.update(capacitors.second_integrator(ROOT / "spice" / "prindel_int2.spice", mim))
    params.update(model_params.gain_tables(results["amp_dc"]))
    params.update(model_params.sample_tables(results["sample"]))
    params.update(model_params.track_tables(results["sample_track"]))
    params.update(model_params.settle_tables(results["settle"]))
    params["a1"] = model_params.integrator_gain(results["settle"], 10.0 ** (model_params.first(
        results["amp_dc"], "gain_db")[0] / 20.0), first["node1"])
    params["leak1"] = model_params.leak_per_cycle(results["leak"], first["cf1"])
    params["offset1"] = model_params.offset_fs(results["offset"])

    # noise estimate of the first integrator, amp1 in its integration-phase loop
    noise, loop = results["amp_noise"], results["loop_pm"]
    terms = model_params.noise_terms(
        temp,
        model_params.first(noise, "noise_inband_uv")[0] * 1e-6,
        model_params.first(loop, "loop_node_noise_uv")[0] * 1e-6,
        first["cs1"], first["ccm1"],
    )
    params["noise1"] = model_params.noise_fs(terms)
    params["seed"] = 1
    return params, terms


def compile_model(folder):
    """Compile the model and its record bench into folder/model.vvp and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "model" / "prindel_model.sv"), str(ROOT / "tb" / "model_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *sources], cwd=folder, check=True)
    return folder / "model.vvp"


def start_model(folder, params, cycles, first, compiled, nice=0, **plusargs):
    """Write one record's parameters in its own folder and start the compiled model on it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model_params.write(params, folder / "params.txt")
    arguments = ["+params=params.txt", f"+cycles={cycles}", f"+first={first}", "+bits=bits.txt"]
    arguments += [f"+{name}={value}" for name, value in plusargs.items()]
    print(f"model_run: model over {cycles} cycles in {folder}", flush=True)
    return subprocess.Popen(["nice", "-n", str(nice), "vvp", "-n", str(Path(compiled).resolve()), *arguments],
                            cwd=folder)


def finish_model(process, folder, cycles, states_file=None):
    """Wait for a record that start_model() began and return its bits and, with states, its (y1, y2) rows."""
    folder = Path(folder)
    if process.wait() != 0:
        raise ModelError(f"model in {folder} exited with {process.returncode}")

    # read what it wrote
    bits = [int(field) for field in (folder / "bits.txt").read_text().split()]
    if len(bits) != cycles or any(bit not in (0, 1) for bit in bits):
        raise ModelError(f"model wrote {len(bits)} bits of 0 and 1, {cycles} expected")
    states = None
    if states_file is not None:
        states = [tuple(float(field) for field in line.split())
                  for line in (folder / states_file).read_text().splitlines() if line.strip()]
        if len(states) != cycles or any(len(row) != 2 for row in states):
            raise ModelError(f"model wrote {len(states)} state rows, {cycles} expected")
    return bits, states


def run_model(folder, params, cycles, first, compiled=None, **plusargs):
    """Run the model in Icarus and return its bits (0 or 1) and, with states, its (y1, y2) rows.

    A compiled model from compile_model() is reused; without one, the model is compiled in folder.
    """
    compiled = compiled if compiled is not None else compile_model(folder)
    process = start_model(folder, params, cycles, first, compiled, **plusargs)
    return finish_model(process, folder, cycles, plusargs.get("states"))


def run_models(jobs, cycles, first, compiled, **plusargs):
    """Run several records of one compiled model at once and return their bits in order.

    Each job is (folder, params). Every record is waited for, and the first failure is
    raised once all have ended.
    """
    started = [(folder, start_model(folder, params, cycles, first, compiled, spice_run.SIDE_BY_SIDE_NICE, **plusargs))
               for folder, params in jobs]
    waits = [lambda folder=folder, process=process: finish_model(process, folder, cycles)[0]
             for folder, process in started]
    return spice_run.collect(waits, (ModelError, OSError, ValueError))
