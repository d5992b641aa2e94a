#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the typical-corner sign-off runs
# ----------------------------------------------------------------------------
"""Usage: plots.py RUNS OUTPUT

RUNS is a sign-off spec folder (build/signoff/curdrop/spec); the droplet and
THD raw files of its typical runs become OUTPUT/droplet.png and
OUTPUT/thd.png.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from curdrop import rawfile, thd  # noqa: E402


def droplet(runs, output):
    raw = rawfile.read(os.path.join(runs, "droplet", "typical", "droplet.raw"))
    time = raw["time"] * 1e3
    settled = time > 1.0
    output_mv = (raw["out"] - raw["ref"]) * 1e3
    pedestal = np.interp(5.0, time, output_mv)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time[settled], output_mv[settled] - pedestal, label="out - ref, less its value at 5 ms")
    axis.plot(time[settled], raw["lag"][settled] * 1024 * 1e3, "--", label="1024 x terminal source")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("mV")
    axis.set_title(fontsize=10, label="40 uV droplet step from power-up, typical")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(output, "droplet.png"))


def spectrum(runs, output):
    raw = rawfile.read(os.path.join(runs, "thd", "typical", "thd.raw"))
    result = thd.thd(raw["time"], raw["out"] - raw["ref"], 100.0, 4)
    orders = np.arange(1, len(result.harmonics))
    levels = [result.hd_db(order) for order in orders]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.bar(orders * 100, np.array(levels) + 160, bottom=-160, width=30)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBc")
    axis.set_title(fontsize=10, label=f"Harmonics of a 0.5 mV peak 100 Hz tone, typical, THD {result.thd_db:.1f} dB")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "thd.png"))


def main():
    runs, output = sys.argv[1:3]
    droplet(runs, output)
    spectrum(runs, output)


if __name__ == "__main__":
    main()
