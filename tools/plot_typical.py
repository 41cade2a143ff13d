#!/usr/bin/env python3
"""Draws the typical run's main curves from the typical bench's typical_waves.txt into two PNGs.

Usage: plot_typical.py WAVES_TXT FOLDER; writes FOLDER/typical_tt.png (the whole run) and
FOLDER/search_tt.png (the amplifier output against the diode node through the search).
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["vin", "vout", "gate", "out", "diode", "strobe", "done", "iload"]


def read_waves(path):
    """wrdata writes a time column before every vector; keep one time column and the vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(COLUMNS)}")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    waves["time_us"] = data[:, 0] * 1e6
    return waves


def finish(figure, axes, title, target):
    for axis in axes:
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(target, dpi=60)


def plot(waves, target):
    time = waves["time_us"]
    figure, axes = plt.subplots(4, 1, figsize=(8, 8), sharex=True)
    axes[0].plot(time, waves["vin"], label="VIN")
    axes[0].plot(time, waves["gate"], label="pass gate")
    axes[0].plot(time, waves["out"], label="amplifier output")
    axes[0].plot(time, waves["diode"], label="diode node")
    axes[0].set_ylabel("V")
    axes[1].plot(time, waves["strobe"], label="strobe")
    axes[1].plot(time, waves["done"], label="done")
    axes[1].set_ylabel("V")
    axes[2].plot(time, waves["vout"], label="VOUT")
    axes[2].set_ylim(1.05, 1.3)
    axes[2].set_ylabel("V")
    axes[3].plot(time, waves["iload"] * 1e3, label="load")
    axes[3].set_ylabel("mA")
    axes[3].set_xlabel("time (us)")
    finish(figure, axes, "Typical run at tt (extracted core)", target)


def plot_search(waves, target):
    """The search: from the first strobe less 3 us to done plus 1 us."""
    time = waves["time_us"]
    strobe_high = time[waves["strobe"] > 0.6]
    done_high = time[waves["done"] > 0.6]
    if len(strobe_high) == 0 or len(done_high) == 0:
        raise ValueError("no strobe or no done in the run")
    window = (time > strobe_high[0] - 3.0) & (time < done_high[0] + 1.0)
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(time[window], waves["out"][window], label="amplifier output")
    axes[0].plot(time[window], waves["diode"][window], label="diode node")
    axes[0].plot(time[window], waves["gate"][window], label="pass gate")
    axes[0].set_ylabel("V")
    axes[1].plot(time[window], waves["strobe"][window], label="strobe")
    axes[1].plot(time[window], waves["done"][window], label="done")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    finish(figure, axes, "Offset search in the typical run at tt (extracted core)", target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_typical.py WAVES_TXT FOLDER")
    source, folder = map(pathlib.Path, sys.argv[1:3])
    waves = read_waves(source)
    plot(waves, folder / "typical_tt.png")
    plot_search(waves, folder / "search_tt.png")
