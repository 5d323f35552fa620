import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .waves import read_table

RUNS = Path("build/signoff")
PLOTS = Path("doc/plots")


def run_file(bench, name):
    return RUNS / f"denmur.sim.{bench}" / "spec" / bench / "tt" / name


def save(figure, bench, name):
    figure.text(0.01, 0.01, f"Extracted OTA and CMFB, others schematic, tt. signoff sim signoff/denmur.toml {bench} --corner tt; denmur/plots.py", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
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


def testmode_plot():
    table = read_table(run_file("testmode", "testmode.txt"), ["time", "vod"])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(table["time"] * 1e3, table["vod"] * 1e3)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("outp - outn (mV)")
    axes.grid(True, color="0.85")
    save(figure, "testmode", "testmode.png")


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    gain_plot()
    capture_plot()
    testmode_plot()


if __name__ == "__main__":
    sys.exit(main())
