#!/usr/bin/env python3
"""Datasheet plots from the model sweeps and the sign-off run folders"""

import csv
import glob
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import bitstream, model_params, model_run, spectrum  # noqa: E402

FS = 1.6e6
TONE_BIN = 41
CYCLES = 65536
PERIOD = 625e-9


def newest(pattern):
    found = sorted(glob.glob(str(ROOT / pattern)), key=lambda path: Path(path).stat().st_mtime)
    if not found:
        sys.exit(f"plots: nothing matches {pattern}; run the bench first")
    return Path(found[-1])


def pyplot():
    """Return matplotlib's pyplot, installing matplotlib if it is missing."""
    try:
        import matplotlib
    except ImportError:
        print("plots: installing matplotlib", flush=True)
        subprocess.run([sys.executable, "-m", "pip", "install", "-q", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_csv(path):
    with open(path) as file:
        rows = list(csv.reader(file))[1:]
    return [[float(value) for value in row] for row in rows]


def finish(figure, axis, xlabel, ylabel, title, path):
    """Label, grid and save one plot."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    plt = pyplot()
    doc = ROOT / "doc"

    # spectrum of the model at -6 dBFS, typical
    params_path = newest("build/signoff/*/spec/model/tt/model/params.txt")
    params = model_params.read(params_path)
    print(f"plots: spectrum from {params_path}", flush=True)
    bits, _ = model_run.run_model(ROOT / "build" / "plots" / "spectrum", params, CYCLES, 64, bin=TONE_BIN, amplitude=0.5)
    x = np.array(bits, float) * 2 - 1
    window = spectrum.hann(len(x))
    power = np.abs(np.fft.rfft(x * window)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) * FS / len(x)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.6)
    axis.axvline(8000, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(-160, 5)
    finish(figure, axis, "frequency (Hz)", "power (dB, tone = 0)",
           "Model spectrum, -6 dBFS at 1.0 kHz, typical (65536 points, Hann)", doc / "model_spectrum.png")

    # SNDR against input level
    rows = read_csv(ROOT / "build" / "sweep" / "level.csv")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    axis.plot([row[0] for row in rows], [row[1] for row in rows], marker="o", markersize=3)
    finish(figure, axis, "input level (dBFS)", "SNDR (dB), 8 kHz band", "Model SNDR against input level, typical",
           doc / "model_sndr_level.png")

    # density against DC input, model line and transistor points
    rows = read_csv(ROOT / "build" / "sweep" / "dc.csv")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    axis.plot([row[0] for row in rows], [row[1] for row in rows], label="model, 256 cycles")
    agree = newest("build/signoff/*/spec/agree/tt")
    points = []
    for folder in sorted(agree.glob("core_u*")):
        u = float(folder.name[len("core_u"):])
        bits = bitstream.read_bits(folder / "bits.txt", 32.5 * PERIOD, PERIOD, 256, 1.8)
        points.append((u, float((bits > 0).mean())))
    axis.plot([p[0] for p in points], [p[1] for p in points], "o", label="transistors (agree bench)")
    axis.legend(fontsize=8)
    finish(figure, axis, "DC input (full scale)", "density of ones", "Bitstream density against DC input, typical",
           doc / "density_dc.png")

    # settling at ss_cold, both full-scale steps from the operating state
    wave = newest("build/signoff/*/spec/settle/ss_cold/settle_wave.txt")
    data = np.loadtxt(wave)
    time, y1, phase, keep = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    holds = np.flatnonzero((keep[:-1] > 0.81) & (keep[1:] <= 0.81))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    for hold, label in ((holds[0], "u = -1, v = +1"), (holds[4], "u = +1, v = -1")):
        start = time[np.argmax((time > time[hold] - PERIOD / 2) & (phase > 0.81))]
        window = (time > start - 20e-9) & (time < start + 400e-9)
        axis.plot((time[window] - start) * 1e9, y1[window], linewidth=0.8, label=label)
    axis.axvline(290, color="grey", linestyle="--", linewidth=0.8)
    axis.legend(fontsize=8)
    finish(figure, axis, "time from phi2e rise (ns)", "y1 differential (V)",
           "First-integrator settling, full-scale steps, ss_cold (extracted)", doc / "settle_ss_cold.png")
    print("plots: doc/model_spectrum.png, doc/model_sndr_level.png, doc/density_dc.png, doc/settle_ss_cold.png")


if __name__ == "__main__":
    main()
