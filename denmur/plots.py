import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import numpy as np

from .waves import read_table

RUNS = Path("build/signoff")
PLOTS = Path("doc/plots")


def run_file(bench, name):
    return RUNS / f"denmur.sim.{bench}" / "spec" / bench / "tt" / name


def save(figure, bench, name, source="Extracted OTA and CMFB, others schematic, tt"):
    caption = textwrap.fill(f"{source}. signoff sim signoff/denmur.toml {bench} --corner tt; denmur/plots.py", 110)
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04 * (caption.count("\n") + 1), 1, 1))
    figure.savefig(PLOTS / name, dpi=100)


def gain_plot():
    table = read_table(run_file("ac", "ac.txt"), ["frequency", "gain"])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.semilogx(table["frequency"], table["gain"])
    axes.axhspan(17.5, 18.5, color="0.9")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from the pins (dB)")
    axes.set_ylim(0, 22)
    axes.grid(True, which="both", color="0.85")
    save(figure, "ac", "ac_gain.png")


def capture_plot():
    table = read_table(run_file("capture", "capture.txt"), ["time", "vid", "vod"])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(table["time"] * 1e3, table["vod"] * 1e3, label="outp - outn")
    axes.plot(table["time"] * 1e3, table["vid"] * 8e3, "--", label="8 (inp - inn)")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("differential voltage (mV)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, color="0.85")
    save(figure, "capture", "capture.png")


def noise_plot():
    table = read_table(run_file("noise", "noise.txt"), ["frequency", "irn_density"])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.loglog(table["frequency"], table["irn_density"] * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", color="0.85")
    save(figure, "noise", "noise.png", "Hold-state .noise estimate, extracted OTA and CMFB, others schematic, tt")


def testmode_plot():
    table = read_table(run_file("testmode", "testmode.txt"), ["time", "vod"])
    model = np.loadtxt(run_file("model", "model_decay/decay.txt"))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(table["time"] * 1e3, table["vod"] * 1e3, label="transistors")
    axes.plot(model[:, 0] * 1e3, model[:, 1] * 1e3, "--", label="model")
    axes.set_xlim(0, 8)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("outp - outn (mV)")
    axes.grid(True, color="0.85")
    save(figure, "testmode", "testmode.png", "Transistors: extracted OTA and CMFB, others schematic; model: block figures at tt")


def phase_offset_plot(table="doc/sweep.csv"):
    curves = {}
    with open(table) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            curves.setdefault(row["pacing"], []).append((float(row["tone_hz"]), float(row["phase_offset_mvpp"])))
    labels = {"fixed": "fixed 1000 cycles", "landed": "landed pacing (953, 1033)", "new": "product pacing"}
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for pacing in ("fixed", "landed", "new"):
        points = sorted(point for point in curves[pacing] if point[0] <= 200)
        axes.semilogy([point[0] for point in points], [point[1] for point in points], label=labels[pacing],
                      linewidth=0.8)
    axes.axhline(5, color="0.3", linestyle=":")
    axes.set_ylim(1e-2, 300)
    axes.set_xlabel("tone frequency (Hz)")
    axes.set_ylabel("offset across 8 phases (mV pp)")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, which="both", color="0.85")
    save(figure, "model", "phase_offset.png", "Model, tt block figures, 10 mV tone; make sweep")


def powerup_plot():
    trace = np.loadtxt(run_file("model", "model_powerup/powerup.txt"))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.semilogy(trace[:, 0], np.maximum(trace[:, 2], 1e-6) * 1e3, label="largest gate shift from its settled level")
    axes.semilogy(trace[:, 0], np.maximum(np.abs(trace[:, 1]) / 2, 1e-6) * 1e3, label="output swing from vcm")
    axes.axvline(10, color="0.3", linestyle=":")
    axes.text(10.3, 200, "test_mode released", fontsize=8)
    axes.set_ylim(1e-2, 1e3)
    axes.set_xlabel("time (s)")
    axes.set_ylabel("mV")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, which="both", color="0.85")
    save(figure, "model", "powerup_model.png", "Model, block figures at tt, gates 0.5 V below their references")


def recovery_plot():
    trace = np.loadtxt(run_file("model", "model_recovery/recovery.txt"))
    figure, (differential, common) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    seconds = trace[:, 0]
    differential.plot(seconds, trace[:, 1] * 1e3, label="recovery on")
    differential.plot(seconds, trace[:, 2] * 1e3, "--", label="recovery off")
    differential.set_ylabel("outp - outn (mV)")
    common.plot(seconds, trace[:, 3] * 1e3, label="recovery on")
    common.plot(seconds, trace[:, 4] * 1e3, "--", label="recovery off")
    common.set_ylabel("output common mode (mV)")
    common.set_xlabel("time (s)")
    for axes in (differential, common):
        axes.set_xscale("symlog", linthresh=0.1)
        axes.legend(loc="upper right", fontsize=8)
        axes.grid(True, which="both", color="0.85")
    save(figure, "model", "recovery.png", "Model, block figures at tt, clipping charge errors on the gate nodes at t = 0")


PLOTTERS = {"gain": gain_plot, "noise": noise_plot, "capture": capture_plot, "testmode": testmode_plot,
            "powerup": powerup_plot, "phase_offset": phase_offset_plot, "recovery": recovery_plot}


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[1:] or PLOTTERS:
        PLOTTERS[name]()


if __name__ == "__main__":
    sys.exit(main())
