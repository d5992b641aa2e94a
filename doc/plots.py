#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the sign-off runs
# ----------------------------------------------------------------------------
"""Usage: plots.py RUNS OUTPUT [PLOT ...] [--mismatch FOLDER]

RUNS is a sign-off spec folder (build/signoff/curdrop/spec). PLOT is any of
gain, noise, startup, wakeup, offset, droplet and thd, all of them when none is
named, and each is written as OUTPUT/PLOT.png.
"""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker as ticker
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from curdrop import rawfile, thd  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
MISMATCH = os.path.join(ROOT, "build", "mismatch", "full")

SIZE = (6, 3.2)
DPI  = 100

SOURCE_OHMS = 20e3
BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})


class PlotError(Exception):
    """A run, file or figure that a plot needs is missing."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def corners(runs, bench):
    """Run folders of a bench, the datasheet corners first."""
    folder = os.path.join(runs, bench)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no runs of bench {bench}")
    found = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not found:
        raise PlotError(f"{folder}: no corner folders")
    return [name for name in CORNERS if name in found] + [name for name in found if name not in CORNERS]


def run_file(runs, bench, corner, name):
    path = os.path.join(runs, bench, corner, name)
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, so bench {bench} at {corner} gives no curve")
    return path


def figure_of(runs, bench, corner, name):
    """The last value the bench printed under a name at a corner."""
    value = None
    for line in open(run_file(runs, bench, corner, "run.log"), errors="replace"):
        match = re.match(rf"^{name}\s*=\s*(\S+)", line.strip())
        if match:
            value = float(match.group(1))
    if value is None:
        raise PlotError(f"{runs}/{bench}/{corner}/run.log: no {name}")
    return value


def temperature(runs, bench, corner):
    for line in open(run_file(runs, bench, corner, "run.log"), errors="replace"):
        match = re.search(r"analysis at TEMP = (\S+)", line)
        if match:
            return float(match.group(1))
    raise PlotError(f"{runs}/{bench}/{corner}/run.log: no analysis temperature")


def netlist(folders):
    """'schematic', or the cells that cells.spice of every run says were extracted."""
    labels = set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            raise PlotError(f"{path}: missing, so the netlist of the run is not known")
        cells, extracted = [], []
        for line in open(path, errors="replace"):
            match = re.match(r"^\*\s+(\w+)(, extracted)?", line)
            if match and match.group(1) != "The":
                cells.append(match.group(1))
                if match.group(2):
                    extracted.append(match.group(1))
        if extracted == ["curdrop"] or extracted == ["channel"]:
            labels.add(f"drawn {extracted[0]}")
        elif extracted and len(extracted) == len(cells):
            labels.add("every leaf extracted")
        else:
            labels.add(f"{', '.join(sorted(extracted))} extracted" if extracted else "schematic")
    if len(labels) != 1:
        raise PlotError(f"runs in {os.path.dirname(folders[0])} differ in netlist: {', '.join(sorted(labels))}")
    return labels.pop()


def bench_netlist(runs, bench, names):
    return netlist([os.path.join(runs, bench, corner) for corner in names])


def save(figure, output, name):
    figure.tight_layout()
    path = os.path.join(output, name)
    figure.savefig(path)
    plt.close(figure)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def gain(runs, output):
    names = corners(runs, "gain")
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for corner in names:
        raw = rawfile.read(run_file(runs, "gain", corner, "gain.raw"))
        frequency = raw["frequency"].real
        response = raw["out"] - raw["ref"]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(response)), label=corner)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), label=corner)

    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.yaxis.set_major_locator(ticker.MultipleLocator(90))
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend(loc="lower left")
    magnitude.set_title(f"Closed-loop gain of out - ref, {', '.join(names)}, {bench_netlist(runs, 'gain', names)}")
    save(figure, output, "gain.png")


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise(runs, output):
    names = corners(runs, "noise")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in names:
        raw = rawfile.read(run_file(runs, "noise", corner, "noise_density.raw"))
        total = figure_of(runs, "noise", corner, "noise_uv")
        line, = axis.loglog(raw["frequency"].real, np.abs(raw["inoise_spectrum"]) * 1e9,
                            label=f"{corner}, {total:.2f} uV rms")

        # floor of the 20 kohm source at the run's own temperature
        celsius = temperature(runs, "noise", corner)
        floor = np.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * SOURCE_OHMS) * 1e9
        axis.axhline(floor, linestyle=":", color=line.get_color(),
                     label=f"20 kohm source at {celsius:.0f} C, {floor:.1f} nV/rtHz")

    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_yticks([10, 20, 50, 100, 200, 500, 1000])
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_ylim(10, 1000)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Input-referred noise, 20 kohm source, {', '.join(names)}, {bench_netlist(runs, 'noise', names)}")
    save(figure, output, "noise.png")


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup(runs, output):
    names = corners(runs, "power")
    figure, (bias, reference) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for axis in (bias, reference):
        axis.axvspan(0, 10, color="0.9", label="supply ramp")

    for corner in names:
        raw = rawfile.read(run_file(runs, "power", corner, "power.raw"))
        time = raw["time"] * 1e6
        shown = time <= 50
        settled = figure_of(runs, "power", corner, "startup_us")
        bias.plot(time[shown], raw["ibias"][shown] * 1e6, label=f"{corner}, settled at {settled:.1f} us")
        reference.plot(time[shown], raw["ref"][shown], label=corner)

    bias.set_ylabel("bias (uA)")
    reference.set_ylabel("ref (V)")
    reference.set_xlabel("time from the start of the supply ramp (us)")
    reference.set_xlim(0, 50)
    for axis in (bias, reference):
        axis.grid(True, alpha=0.3)
    bias.legend(loc="lower right", fontsize=7)
    bias.set_title(f"Start-up on a 10 us supply ramp, {', '.join(names)}, {bench_netlist(runs, 'power', names)}")
    save(figure, output, "startup.png")


def wakeup(runs, output):
    """pd, bias current, ref and out - ref around pd falling (powerdown bench)."""
    names = corners(runs, "powerdown")
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6, 5.2), dpi=DPI)
    pd, bias, reference, difference = axes
    fall = 350.1
    for corner in names:
        raw = rawfile.read(run_file(runs, "powerdown", corner, "powerdown.raw"))
        time = raw["time"] * 1e6 - fall
        shown = (time >= -20) & (time <= 80)
        woke = figure_of(runs, "powerdown", corner, "wake_us")
        before = figure_of(runs, "powerdown", corner, "before_mv")
        pd.plot(time[shown], raw["pd"][shown], label=corner)
        bias.plot(time[shown], raw["ibias"][shown] * 1e6, label=f"{corner}, awake at {woke:.1f} us")
        reference.plot(time[shown], raw["ref"][shown], label=corner)
        difference.plot(time[shown], raw["difference"][shown] * 1e3 - before, label=corner)
    difference.axhspan(-1, 1, color="0.9", label="1 mV band")
    difference.set_ylim(-5, 5)
    pd.set_ylabel("pd (V)")
    bias.set_ylabel("bias (uA)")
    reference.set_ylabel("ref (V)")
    difference.set_ylabel("out - ref, from\nbefore (mV)")
    difference.set_xlabel("time from pd falling, after 200 us of power-down (us)")
    difference.set_xlim(-20, 80)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    bias.legend(loc="lower right", fontsize=7)
    pd.set_title(f"Wake-up from power-down, {', '.join(names)}, {bench_netlist(runs, 'powerdown', names)}")
    save(figure, output, "wakeup.png")


# ----------------------------------------------------------------------------
# Offset over mismatch
# ----------------------------------------------------------------------------

def offsets(spec):
    """Mid-code and trimmed offset magnitudes by typical sample, from a spec folder."""
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, so there are no offset samples")
    values = {"offset_untrimmed": {}, "offset_trimmed": {}}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            match = re.fullmatch(r"typical sample (\d+)", record["where"])
            if record["row"] in values and match:
                values[record["row"]][int(match.group(1))] = float(record["value"])
    untrimmed, trimmed = values["offset_untrimmed"], values["offset_trimmed"]
    if not trimmed:
        raise PlotError(f"{path}: no offset samples at the typical corner")
    if len(trimmed) < 2 or set(untrimmed) != set(trimmed):
        raise PlotError(f"{path}: {len(untrimmed)} mid-code and {len(trimmed)} trimmed offset samples")
    return untrimmed, trimmed


def offset(runs, output, mismatch=MISMATCH):
    # Without the runs of make mismatch, the sign-off's own samples stand in,
    # and the title says so.
    if os.path.isdir(mismatch):
        spec = os.path.join(mismatch, "spec")
        source = "make mismatch"
    else:
        spec = runs
        source = "sign-off run"
        print(f"{mismatch}: missing, so the offset histogram takes the samples of {runs}")
    untrimmed, trimmed = offsets(spec)
    samples = sorted(trimmed)
    folders = [os.path.join(spec, "offset", f"typical_sample_{sample}") for sample in samples]

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    largest = max(untrimmed.values())
    bins = np.arange(0, 10 * np.ceil(largest / 10) + 10, 10)
    axis.hist([untrimmed[sample] for sample in samples], bins=bins, alpha=0.6, label="mid-code, before trim")
    axis.hist([trimmed[sample] for sample in samples], bins=bins, alpha=0.6, label="after trim")
    axis.set_xlabel("input offset magnitude at 27 C (uV)")
    axis.set_ylabel("samples")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title(f"Input offset over {len(samples)} mismatch samples ({source}), typical, {netlist(folders)}")
    save(figure, output, "offset.png")


# ----------------------------------------------------------------------------
# Transients at the typical corner
# ----------------------------------------------------------------------------

def droplet(runs, output):
    raw = rawfile.read(run_file(runs, "droplet", "typical", "droplet.raw"))
    time = raw["time"] * 1e3
    settled = time > 1.0
    output_mv = (raw["out"] - raw["ref"]) * 1e3
    pedestal = np.interp(5.0, time, output_mv)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(time[settled], output_mv[settled] - pedestal, label="out - ref, less its value at 5 ms")
    axis.plot(time[settled], raw["lag"][settled] * 1024 * 1e3, "--", label="1024 x terminal source")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("mV")
    axis.set_title(f"40 uV droplet step from power-up, typical, {bench_netlist(runs, 'droplet', ['typical'])}")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, output, "droplet.png")


def spectrum(runs, output):
    raw = rawfile.read(run_file(runs, "thd", "typical", "thd.raw"))
    result = thd.thd(raw["time"], raw["out"] - raw["ref"], 100.0, 4)
    orders = np.arange(1, len(result.harmonics))
    levels = [result.hd_db(order) for order in orders]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.bar(orders * 100, np.array(levels) + 160, bottom=-160, width=30)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Harmonics of a 0.5 mV peak 100 Hz tone, typical, {bench_netlist(runs, 'thd', ['typical'])}, "
                   f"THD {result.thd_db:.1f} dB")
    axis.grid(True, alpha=0.3)
    save(figure, output, "thd.png")


PLOTS = {
    "gain":    gain,
    "noise":   noise,
    "startup": startup,
    "wakeup":  wakeup,
    "offset":  offset,
    "droplet": droplet,
    "thd":     spectrum,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("plots", nargs="*", metavar="PLOT")
    parser.add_argument("--mismatch", default=MISMATCH, help="offset run of make mismatch")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; plots are {', '.join(PLOTS)}")

    for name in args.plots or PLOTS:
        try:
            if name == "offset":
                offset(args.runs, args.output, args.mismatch)
            else:
                PLOTS[name](args.runs, args.output)
        except (PlotError, rawfile.RawFileError) as error:
            raise SystemExit(f"plots.py: {name}: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
