#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweeps.py    SNDR and dynamic-range sweeps on the fitted model
# ----------------------------------------------------------------------------
"""Usage: sweeps.py RUNS OUTPUT

RUNS holds the model bench's fits (RUNS/fit_CORNER, from `make sweeps`).
The sweeps run in RUNS/runs and OUTPUT receives sweeps.csv, sweeps.png
and sweeps.rst.
"""

import argparse
import csv
import datetime
import math
import os
import re
import shutil
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))
from curdrop import model, rawfile, thd  # noqa: E402
from mismatch import commit, table  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CORNERS = ("typical", "slow_cold", "fast_hot")
TONE_DECK = "benches/thd.sp"
NOISE_DECK = "benches/model_channel.sp"

FREQUENCY        = 100.0
SETTLING_PERIODS = 1
PERIODS          = 8
LONG_PERIODS     = 64
SPOT_PERIODS     = 4
HARMONICS        = 10
POINTS_PER_PERIOD = 256

LOWEST           = 40e-6
POINTS           = 15
OVERDRIVE        = 1.25
MARKS            = (0.5e-3, 1.0e-3, 1.5e-3)
REPORTED         = (40e-6, 0.5e-3)

THD_LIMIT_DB     = -60.0
SEARCH_STEPS     = 8
LONG_AMPLITUDE   = 1.0e-3
SPOT_AMPLITUDES  = (1.0e-3, 1.5e-3)
TRANSFER_POINTS  = 201
TERMINAL_TOLERANCE = 0.01

NOISE_NAMES = ["idd_ua", "out_dc", "ref_dc", "vdd_dc", "gain_100hz", "noise_in_uv", "noise_out_uv"]
FIELDS = ["corner", "record", "amplitude_uv", "terminal_uv", "output_mv", "thd_db", "sndr_db", "sfdr_db",
          "floor_db", *[f"hd{k}_db" for k in range(2, HARMONICS + 1)], "noise_in_uv", "noise_out_uv",
          "beyond_fit", "seconds", "status"]

SIZE = (6, 3.2)
DPI  = 100
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class SweepError(Exception):
    """A fit, a run or a record is missing or unusable."""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def sndr_db(fundamental, harmonics, noise_rms):
    """SNDR of a tone from its peak amplitudes and the rms noise in the band."""
    harmonics = np.asarray(harmonics, dtype=float)
    if not (math.isfinite(fundamental) and fundamental > 0):
        raise ValueError(f"fundamental amplitude is {fundamental}")
    if not (math.isfinite(noise_rms) and noise_rms >= 0):
        raise ValueError(f"noise is {noise_rms} V rms")
    if harmonics.size == 0 or not np.all(np.isfinite(harmonics)):
        raise ValueError("harmonics are missing or not finite")
    impairment = np.sum(harmonics**2) / 2 + noise_rms**2
    if not impairment > 0:
        raise ValueError("neither noise nor distortion to compare with")
    return float(10 * np.log10(fundamental**2 / 2 / impairment))


def spectrum(time_points, signal, frequency, periods, points_per_period=POINTS_PER_PERIOD):
    """Peak amplitude of every FFT bin over the last whole periods; bin k * periods is harmonic k."""
    bins = thd.spectrum(time_points, signal, frequency, periods, points_per_period)
    amplitudes = 2 * np.abs(bins)
    amplitudes[0] /= 2
    if (periods * points_per_period) % 2 == 0:
        amplitudes[-1] /= 2
    return amplitudes


def spurs(amplitudes, periods, harmonics=HARMONICS):
    """SFDR and the level of every non-harmonic bin together, in dB under the tone.

    Both are taken from the first bin up to harmonic `harmonics`.
    """
    top = harmonics * periods
    if len(amplitudes) <= top:
        raise ValueError(f"spectrum of {len(amplitudes)} bins ends below harmonic {harmonics}")
    fundamental = amplitudes[periods]
    if not fundamental > 0:
        raise ValueError("no tone in the spectrum")
    band = np.arange(1, top + 1)
    others = band[band != periods]
    between = others[others % periods != 0]
    with np.errstate(divide="ignore"):
        sfdr = 20 * np.log10(fundamental / np.max(amplitudes[others]))
        floor = 10 * np.log10(np.sum(amplitudes[between]**2) / fundamental**2)
    return float(sfdr), float(floor)


def amplitudes(top, lowest=LOWEST, points=POINTS, marks=MARKS):
    """Log-spaced terminal amplitudes from lowest to top, with the marks below top added."""
    if not (0 < lowest < top):
        raise ValueError(f"sweep from {lowest} V to {top} V is empty")
    grid = np.geomspace(lowest, top, points)
    extra = [mark for mark in marks if lowest < mark < top and np.min(np.abs(np.log(grid / mark))) > 0.02]
    return sorted([float(value) for value in grid] + extra)


def full_swing(vdd, out_dc, gain, parameters):
    """Terminal amplitude at which the output peak meets the nearer soft limit."""
    room = min(vdd - parameters["headroom2_high"] - out_dc, out_dc - parameters["headroom2_low"])
    if not (room > 0 and gain > 0):
        raise SweepError(f"no room for a swing: {room:.4g} V to the limits, gain {gain:.4g}")
    return room / gain


def crossing(measure, low, high, level=THD_LIMIT_DB, steps=SEARCH_STEPS):
    """Bracket of the amplitude at which measure() rises through level, by bisection in log.

    measure(low) must lie below level and measure(high) at or above it.
    """
    if not 0 < low < high:
        raise ValueError(f"bracket {low} to {high} is not increasing")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        value = measure(middle)
        if not math.isfinite(value):
            raise ValueError(f"measure gave {value} at {middle}")
        if value < level:
            low = middle
        else:
            high = middle
    return low, high


def tone_figures(raw, amplitude, periods):
    """THD, harmonics, spurs and amplitudes of a tone record of out and tp against ref."""
    signal = raw["out"] - raw["ref"]
    result = thd.thd(raw["time"], signal, FREQUENCY, periods, HARMONICS, POINTS_PER_PERIOD)
    terminal = thd.amplitude(raw["time"], raw["tp"] - raw["ref"], FREQUENCY, periods, POINTS_PER_PERIOD)
    if abs(terminal / amplitude - 1) > TERMINAL_TOLERANCE:
        raise SweepError(f"terminal amplitude {terminal:.4e} V, expected {amplitude:.4e} V")
    sfdr, floor = spurs(spectrum(raw["time"], signal, FREQUENCY, periods), periods)
    return {"terminal_uv": terminal * 1e6, "output_mv": result.fundamental * 1e3, "thd_db": result.thd_db,
            "sfdr_db": sfdr, "floor_db": floor, "result": result,
            **{f"hd{k}_db": result.hd_db(k) for k in range(2, HARMONICS + 1)}}


def line_deviation(sweep, swing):
    """Largest distance of a transfer from its least-squares line, and the line's slope."""
    sweep = np.asarray(sweep, dtype=float)
    swing = np.asarray(swing, dtype=float)
    if sweep.size < 3 or sweep.shape != swing.shape or not np.all(np.isfinite(swing)):
        raise ValueError("transfer is too short or not finite")
    slope, offset = np.polyfit(sweep, swing, 1)
    return float(np.max(np.abs(swing - (slope * sweep + offset)))), float(slope)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

TONE = re.compile(r"(sin\(\s*0\s+)(\S+)(\s+100\s*\))", re.I)


def with_amplitude(lines, amplitude):
    """Deck lines with the terminal source's tone set to amplitude, which must occur once."""
    out, found = [], 0
    for line in lines:
        if line.lower().startswith("vterm") and TONE.search(line):
            line = TONE.sub(lambda match: f"{match.group(1)}{amplitude:.6g}{match.group(3)}", line)
            found += 1
        out.append(line)
    if found != 1:
        raise SweepError(f"{found} terminal tones in the deck, expected one")
    return out


def fixture(path):
    """Title and the deck's circuit, without its .control section."""
    title, body = model.deck_body(path)
    start, _ = model.control_lines(body)
    return title, body[:start]


def tone_body(circuit, amplitude, periods, name):
    stop = (SETTLING_PERIODS + periods) / FREQUENCY
    return [*with_amplitude(circuit, amplitude), ".control", "set num_threads=1", f"tran 10u {stop:.6g} 0 10u",
            "linearize v(out) v(ref) v(tp)", f"write {name}.raw v(out) v(ref) v(tp)", ".endc"]


NOISE_CONTROL = [
    ".control",
    "set num_threads=1",
    "op",
    "let idd_ua = -i(vdd) * 1e6",
    "let out_dc = v(out)",
    "let ref_dc = v(ref)",
    "let vdd_dc = v(vdd)",
    "print idd_ua out_dc ref_dc vdd_dc",
    "ac lin 1 100 100",
    "let gain_100hz = mag(v(out) - v(ref))",
    "print gain_100hz",
    "noise v(out, ref) vterm dec 20 1 1k 1",
    "let noise_in_uv = inoise_total * 1e6",
    "let noise_out_uv = onoise_total * 1e6",
    "print noise_in_uv noise_out_uv",
    ".endc",
]


def transfer_control(span):
    step = 2 * span / (TRANSFER_POINTS - 1)
    return [".control", "set num_threads=1", f"dc vterm {-span:.6g} {span:.6g} {step:.6g}",
            "let swing = v(out) - v(ref)", "write transfer.raw swing", ".endc"]


def read_card(path):
    """Lines and parameters of a fitted model card."""
    if not os.path.isfile(path):
        raise SweepError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].lower().startswith(f".model {model.CARD} {model.MODULE}"):
        raise SweepError(f"{path} is not a {model.MODULE} card")
    parameters = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SweepError(f"{path}: bad card line {line!r}")
        try:
            parameters[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SweepError(f"{path}: {match.group(1)} is not a number") from None
    for name in ("headroom2_high", "headroom2_low", "swing2_low", "swing2_high"):
        if name not in parameters:
            raise SweepError(f"{path} lacks {name}")
    return lines, parameters


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Corner:
    """One corner's fit, and the model runs made on it."""

    def __init__(self, runs, name, log):
        self.name = name
        self.fit = os.path.join(runs, f"fit_{name}", "spec", "model", name)
        self.folder = os.path.join(runs, "runs", name)
        os.makedirs(self.folder, exist_ok=True)
        self.card, self.parameters = read_card(os.path.join(self.fit, "curdrop_fit.lib"))
        header = os.path.join(self.fit, "header.spice")
        if not os.path.isfile(header):
            raise SweepError(f"{header} is missing")
        with open(header) as handle:
            self.header = handle.read().splitlines()
        # the kit's device models load from the .spiceinit that signoff wrote for the fit
        spice = os.path.join(runs, f"fit_{name}", "spice")
        if not os.path.isfile(os.path.join(spice, ".spiceinit")):
            raise SweepError(f"{spice}/.spiceinit is missing")
        os.environ["SPICE_USERINIT_DIR"] = spice
        self.runner = model.Runner(self.folder, self.header, [], log)
        self.noise = {}
        self.swing = None

    def run_model(self, name, title, body):
        self.runner.run(name, title, body, model=model.model_deck(self.card))
        return self.runner.seconds[name]

    def measure_noise(self):
        title, circuit = fixture(NOISE_DECK)
        printed = self.runner.run("noise", title, [*circuit, *NOISE_CONTROL], model=model.model_deck(self.card))
        self.noise = model.printed(printed, NOISE_NAMES, "noise")
        if self.noise["idd_ua"] < model.DEAD_SUPPLY_SHARE * self.parameters["supply_current"] * 1e6:
            raise SweepError(f"model draws {self.noise['idd_ua']:.4g} uA, it is dead")
        self.swing = full_swing(self.noise["vdd_dc"], self.noise["out_dc"], self.noise["gain_100hz"], self.parameters)

    def beyond_fit(self, amplitude):
        level = self.noise["out_dc"] - self.noise["ref_dc"]
        peak = amplitude * self.noise["gain_100hz"]
        return level + peak > self.parameters["swing2_high"] or level - peak < self.parameters["swing2_low"]

    def tone(self, record, amplitude, periods):
        """One tone on the model, as a row of the table; a failure is kept in the row."""
        name = f"{record}_{amplitude * 1e6:.2f}uv".replace(".", "p")
        row = {"corner": self.name, "record": record, "amplitude_uv": amplitude * 1e6,
               "noise_in_uv": self.noise.get("noise_in_uv"), "noise_out_uv": self.noise.get("noise_out_uv"),
               "beyond_fit": "yes" if self.beyond_fit(amplitude) else "no"}
        try:
            title, circuit = fixture(TONE_DECK)
            row["seconds"] = self.run_model(name, title, tone_body(circuit, amplitude, periods, name))
            figures = tone_figures(rawfile.read(os.path.join(self.folder, f"{name}.raw")), amplitude, periods)
            result = figures.pop("result")
            row.update(figures)
            row["sndr_db"] = sndr_db(result.fundamental, result.harmonics[2:], self.noise["noise_out_uv"] * 1e-6)
            row["status"] = "ok"
        except (SweepError, model.ModelError, rawfile.RawFileError, ValueError, KeyError, OSError) as error:
            row["status"] = f"failed: {error}"
        return row

    def transfer(self, span):
        title, circuit = fixture(NOISE_DECK)
        self.run_model("transfer", title, [*circuit, *transfer_control(span)])
        raw = rawfile.read(os.path.join(self.folder, "transfer.raw"))
        return line_deviation(np.real(raw[raw.names[0]]), np.real(raw["swing"]))

    def transistors(self, amplitude):
        """The THD bench's own deck on the fit's netlist, with a larger tone."""
        name = f"transistors_{amplitude * 1e6:.0f}uv"
        row = {"corner": self.name, "record": "transistors", "amplitude_uv": amplitude * 1e6,
               "beyond_fit": "yes" if self.beyond_fit(amplitude) else "no"}
        try:
            with open(os.path.join(self.fit, "cells.spice")) as handle:
                netlist = handle.read().splitlines()
            title, body = model.deck_body(TONE_DECK)
            start, _ = model.control_lines(body)
            body = with_amplitude(body, amplitude)
            body = [*body[:start + 1], "set num_threads=1",
                    *[line.replace("thd.raw", f"{name}.raw") for line in body[start + 1:]]]
            runner = model.Runner(self.folder, self.header, netlist, self.runner.log)
            runner.run(name, title, body, channel=True)
            row["seconds"] = runner.seconds[name]
            figures = tone_figures(rawfile.read(os.path.join(self.folder, f"{name}.raw")), amplitude, SPOT_PERIODS)
            figures.pop("result")
            row.update(figures)
            row["status"] = "ok"
        except (SweepError, model.ModelError, rawfile.RawFileError, ValueError, KeyError, OSError) as error:
            row["status"] = f"failed: {error}"
        return row


def fit_minutes(folder):
    """Simulation time of a model bench run, from its own log."""
    path = os.path.join(folder, "model.log")
    if not os.path.isfile(path):
        return None
    seconds = [float(value) for value in re.findall(r":\s*([\d.]+) s$", open(path).read(), re.M)]
    return sum(seconds) / 60 if seconds else None


def fit_figures(folder):
    """THD of model and transistors at the THD bench's tone, as the model bench printed them."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        return {}
    try:
        return model.printed(open(path).read(), ["model_thd_db", "transistor_thd_db"], "model bench")
    except model.ModelError:
        return {}


def sweep_corner(corner, rows, failures):
    """Noise, the amplitude sweep and the -60 dB search at one corner."""
    corner.measure_noise()
    points = [corner.tone("sweep", amplitude, PERIODS) for amplitude in amplitudes(OVERDRIVE * corner.swing)]
    rows += points
    good = [row for row in points if row["status"] == "ok"]
    failures += [row for row in points if row["status"] != "ok"]
    summary = {"swing": corner.swing, "points": good}
    if len(good) < 2:
        return summary
    if good[-1]["sndr_db"] >= max(row["sndr_db"] for row in good) - 0.01:
        failures.append({"corner": corner.name, "record": "sweep", "amplitude_uv": good[-1]["amplitude_uv"],
                         "status": "failed: SNDR does not fall at the top of the sweep"})

    above = [index for index, row in enumerate(good) if row["thd_db"] >= THD_LIMIT_DB]
    if not above:
        summary["limit"] = (corner.swing, "largest swing")
        return summary
    if above[0] == 0:
        failures.append({"corner": corner.name, "record": "sweep", "amplitude_uv": good[0]["amplitude_uv"],
                         "status": "failed: THD is above -60 dB at the smallest amplitude"})
        return summary

    def measure(amplitude):
        row = corner.tone("search", amplitude, PERIODS)
        rows.append(row)
        if row["status"] != "ok":
            failures.append(row)
            raise ValueError(row["status"])
        return row["thd_db"]

    low = good[above[0] - 1]["amplitude_uv"] * 1e-6
    high = good[above[0]]["amplitude_uv"] * 1e-6
    try:
        low, _ = crossing(measure, low, high)
        summary["limit"] = (low, "THD at -60 dB")
    except ValueError:
        summary["limit"] = None
    return summary


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_cell(row.get(key)) for key in FIELDS})


def format_cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else str(value)
    return str(value)


def plot(path, summaries):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharex=True)
    for name, summary in summaries.items():
        points = summary.get("points", [])
        if not points:
            continue
        amplitude = np.array([row["amplitude_uv"] for row in points])
        fitted = np.array([row["beyond_fit"] == "no" for row in points])
        for axes, key in ((left, "sndr_db"), (right, "thd_db")):
            values = np.array([row[key] for row in points])
            axes.plot(amplitude, values, color=COLOURS[name], linewidth=1, label=name)
            axes.plot(amplitude[fitted], values[fitted], "o", color=COLOURS[name], markersize=3)
            axes.plot(amplitude[~fitted], values[~fitted], "o", markerfacecolor="none", color=COLOURS[name],
                      markersize=3)
    right.axhline(THD_LIMIT_DB, color="0.5", linestyle="--", linewidth=0.8)
    for axes, label in ((left, "SNDR (dB)"), (right, "THD (dB)")):
        axes.set_xscale("log")
        axes.set_xlabel("Terminal amplitude (uV peak)")
        axes.set_ylabel(label)
        axes.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=7, loc="lower right")
    right.text(0.02, 0.97, "open: beyond the swing of the fitted tones", transform=right.transAxes, fontsize=6, va="top")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def number(value, digits=1, unit=""):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "no value"
    return f"{value:.{digits}f}{unit}"


def at_amplitude(points, amplitude):
    for row in points:
        if abs(row["amplitude_uv"] * 1e-6 / amplitude - 1) < 1e-6:
            return row
    return None


def page(path, state):
    corners, summaries, rows, failures = state["corners"], state["summaries"], state["rows"], state["failures"]
    fixture_rows, result_rows = [], []
    for name in CORNERS:
        corner = corners.get(name)
        summary = summaries.get(name, {})
        if corner is None or not corner.noise:
            result_rows.append([name, *["no value"] * 6])
            continue
        gain = corner.noise["gain_100hz"]
        fixture_rows.append([name, number(corner.noise["vdd_dc"], 2, " V"), number(gain, 1),
                             f"{corner.parameters['swing2_low']:+.3f} to {corner.parameters['swing2_high']:+.3f} V",
                             number(corner.swing * 1e6, 0, " uV"), number(corner.noise["noise_in_uv"], 3, " uV"),
                             number(corner.noise["noise_out_uv"] / 1e3, 3, " mV")])
        points = summary.get("points", [])
        low, high = (at_amplitude(points, amplitude) for amplitude in REPORTED)
        best = max(points, key=lambda row: row["sndr_db"]) if points else None
        limit = summary.get("limit")
        if limit:
            rms = limit[0] / math.sqrt(2)
            dynamic = number(20 * math.log10(rms / (corner.noise["noise_in_uv"] * 1e-6)), 1, " dB")
            limit_text = f"{limit[0] * 1e6:.0f} uV ({limit[1]})"
        else:
            dynamic, limit_text = "no value", "not found"
        result_rows.append([name, number(low and low["sndr_db"], 1, " dB"), number(high and high["sndr_db"], 1, " dB"),
                            f"{best['sndr_db']:.1f} dB at {best['amplitude_uv']:.0f} uV" if best else "no value",
                            limit_text, dynamic, number(high and high["thd_db"], 1, " dB")])

    long_row, transfer = state.get("long"), state.get("transfer")
    spot_rows = []
    fit = state.get("fit_thd", {})
    if fit:
        spot_rows.append(["500 (model bench)", "no", f"{fit['model_thd_db']:.1f}", f"{fit['transistor_thd_db']:.1f}",
                          f"{fit['model_thd_db'] - fit['transistor_thd_db']:+.1f}", "", ""])
    for model_row, transistor_row in state.get("spot", []):
        cells = [f"{model_row['amplitude_uv']:.0f}", model_row.get("beyond_fit", "")]
        if model_row["status"] == "ok" and transistor_row["status"] == "ok":
            cells += [f"{model_row['thd_db']:.1f}", f"{transistor_row['thd_db']:.1f}",
                      f"{model_row['thd_db'] - transistor_row['thd_db']:+.1f}",
                      f"{model_row['hd2_db']:.1f} / {transistor_row['hd2_db']:.1f}",
                      f"{model_row['hd3_db']:.1f} / {transistor_row['hd3_db']:.1f}"]
        else:
            cells += ["failed" if model_row["status"] != "ok" else f"{model_row['thd_db']:.1f}",
                      "failed" if transistor_row["status"] != "ok" else f"{transistor_row['thd_db']:.1f}",
                      "no value", "", ""]
        spot_rows.append(cells)

    title = "SNDR and dynamic range"
    lines = [
        ".. This file is generated by doc/sweeps.py (make sweeps). Do not edit it.",
        "",
        title,
        "=" * len(title),
        "",
        "The channel's SNDR and dynamic range are given by its Verilog-A model,",
        "fitted at each corner by the model bench from the block benches on",
        "transistors. Records long enough for every amplitude and corner would take",
        "hours on the transistors, so only a spot check runs there (section 5).",
        "",
        "1. Method",
        "---------",
        "",
        f"A {FREQUENCY:.0f} Hz tone is applied at the thermopile terminals of the THD bench's",
        "fixture (20 kohm and 50 pF thermopile, 10 Mohm and 12 pF load). Each point",
        f"runs from the supply ramp for {SETTLING_PERIODS} settling period and {PERIODS} analysed periods.",
        f"Harmonics 2 to {HARMONICS} of ``out`` against ``ref`` are taken by FFT over the analysed",
        "periods (``curdrop.thd``), so the band ends at 1 kHz.",
        "",
        "ngspice's devices and OSDI models are silent in transient, so the record",
        "holds no noise. SNDR adds the output noise of the model's ``.noise`` over",
        "1 Hz to 1 kHz, at the idle operating point, to the harmonics of the record.",
        "",
        ".. math::",
        "",
        r"   \mathrm{SNDR} = 10 \log_{10} \frac{A_1^2 / 2}{\sum_{k=2}^{10} A_k^2 / 2 + v_{n,out}^2}",
        "",
        f"The amplitudes are spaced logarithmically from {LOWEST * 1e6:.0f} uV to {OVERDRIVE} times full swing,",
        "with 0.5, 1.0 and 1.5 mV added where they fall inside. Full swing is the",
        "terminal amplitude at which the output peak meets the model's nearer soft",
        "limit (``headroom2_high`` or ``headroom2_low`` from the rails), from the output's",
        "DC level and the gain at 100 Hz. The stage-2 distortion polynomial is fitted",
        "to tones over the output swing given below. Beyond it, toward each rail,",
        "an exponential term fitted to stage 2's wide DC sweep adds the current that",
        "the mirrors lose as their cascodes leave saturation. Points beyond the",
        "tones' swing are drawn open in the figure and marked in ``doc/sweeps.csv``.",
        "",
        "2. Corners and noise",
        "--------------------",
        "",
        "The table below gives each corner's fitted swing, full swing and noise. The",
        "input noise includes the thermal noise of the 20 kohm source.",
        "",
        *table(["Corner", "Supply", "Gain at 100 Hz", "Fitted output swing", "Full swing",
                "Input noise (rms)", "Output noise (rms)"], fixture_rows, [14, 10, 12, 20, 12, 16, 16]),
        "",
        "3. SNDR and dynamic range",
        "-------------------------",
        "",
        "The figure below shows SNDR and THD against the terminal amplitude.",
        "",
        ".. image:: sweeps.png",
        "",
        "The dynamic range is the rms of the full-swing signal over the input noise.",
        "The full-swing signal is the amplitude at which THD reaches -60 dB, found by",
        f"{SEARCH_STEPS} bisection steps between the two sweep points around it, or the",
        "largest swing where THD stays below -60 dB. The table below gives the",
        "figures per corner.",
        "",
        *table(["Corner", "SNDR at 40 uV", "SNDR at 0.5 mV", "Peak SNDR", "THD at -60 dB",
                "Dynamic range", "THD at 0.5 mV"], result_rows, [12, 12, 12, 18, 20, 12, 14]),
        "",
    ]

    lines += ["4. Long linearity record", "------------------------", ""]
    if long_row and long_row["status"] == "ok":
        harmonics = [[f"HD{k}", f"{long_row[f'hd{k}_db']:.1f} dB"] for k in range(2, HARMONICS + 1)]
        lines += [
            f"A record of {LONG_PERIODS} analysed periods at {long_row['amplitude_uv'] / 1e3:.1f} mV peak ran at typical,",
            f"for an output of {long_row['output_mv'] / 1e3:.3f} V peak, which is "
            f"{'beyond' if long_row['beyond_fit'] == 'yes' else 'within'} the fitted swing.",
            f"Its THD is {long_row['thd_db']:.1f} dB and its SFDR {long_row['sfdr_db']:.1f} dB, up to 1 kHz. The",
            f"bins between the harmonics hold {long_row['floor_db']:.1f} dB together, which is the",
            "transient's numerical floor. The table below lists each harmonic.",
            "",
            *table(["Harmonic", "Level under the tone"], harmonics, [40, 60]),
            "",
        ]
    else:
        lines += [f"The long record failed ({long_row['status'] if long_row else 'not run'}).", ""]
    if transfer:
        deviation, slope, span = transfer
        lines += [
            f"The model's DC transfer over plus and minus {span * 1e3:.1f} mV at the terminals departs",
            f"from its least-squares line by at most {deviation * 1e3:.3f} mV at the output, or",
            f"{deviation / slope * 1e6:.3f} uV at the input ({deviation / (2 * span * slope) * 1e6:.0f} ppm of the span).",
            "",
        ]
    else:
        lines += ["The DC transfer run failed.", ""]

    lines += [
        "5. Transistor spot check",
        "------------------------",
        "",
        "The THD bench's deck ran on the transistors at typical with the larger tones",
        "below, on the netlist of the typical fit, and the model ran the same deck.",
        f"Both analyse the last {SPOT_PERIODS} of five periods, as the THD bench does. The first",
        "row is the model bench's own comparison at the THD bench's tone. Levels",
        "are in dB under the tone.",
        "",
        *table(["Amplitude (uV)", "Beyond the fit", "THD, model", "THD, transistors", "Model error",
                "HD2, model / transistors", "HD3, model / transistors"], spot_rows, [12, 10, 12, 14, 12, 20, 20]),
        "",
    ]

    run_rows = [[name, number(state["fit_minutes"].get(name), 1, " min"),
                 number(state["run_minutes"].get(name), 1, " min")] for name in CORNERS]
    lines += [
        "6. Runs",
        "-------",
        "",
        f"The runs were made on {state['date']} on {state['commit']},",
        "with ``make sweeps``. Each corner's fit comes from",
        "``signoff sim -j 1 signoff/curdrop.toml model --out build/sweeps/fit_CORNER --corner CORNER``,",
        "and every ngspice run uses one thread. The table below gives the simulation",
        "time of each.",
        "",
        *table(["Corner", "Model bench", "Sweeps"], run_rows, [30, 35, 35]),
        "",
    ]
    if failures:
        lines += ["The points below failed. They are kept in ``doc/sweeps.csv``.", ""]
        lines += table(["Corner", "Record", "Amplitude (uV)", "Failure"],
                       [[row["corner"], row["record"], number(row.get("amplitude_uv"), 0), row["status"]]
                        for row in failures], [14, 14, 14, 58])
        lines.append("")
    else:
        lines += ["No point failed.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/sweeps.py")
    parser.add_argument("runs")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    runs, output = os.path.abspath(args.runs), os.path.abspath(args.output)
    shutil.rmtree(os.path.join(runs, "runs"), ignore_errors=True)
    os.makedirs(os.path.join(runs, "runs"))
    if not os.path.isfile(model.OSDI):
        raise SystemExit(f"sweeps.py: {model.OSDI} is missing (make model)")

    state = {"corners": {}, "summaries": {}, "rows": [], "failures": [], "fit_minutes": {}, "run_minutes": {},
             "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "commit": commit()}
    rows, failures = state["rows"], state["failures"]
    with open(os.path.join(runs, "runs", "sweeps.log"), "w") as log:
        for name in CORNERS:
            began = time.monotonic()
            try:
                corner = Corner(runs, name, log)
                state["corners"][name] = corner
                state["fit_minutes"][name] = fit_minutes(corner.fit)
                state["summaries"][name] = sweep_corner(corner, rows, failures)
            except (SweepError, model.ModelError, rawfile.RawFileError, ValueError, KeyError, OSError) as error:
                failure = {"corner": name, "record": "fit" if name not in state["corners"] else "noise",
                           "status": f"failed: {error}"}
                rows.append(failure)
                failures.append(failure)
                continue

            if name == "typical":
                state["fit_thd"] = fit_figures(corner.fit)
                state["long"] = corner.tone("long", LONG_AMPLITUDE, LONG_PERIODS)
                rows.append(state["long"])
                if state["long"]["status"] != "ok":
                    failures.append(state["long"])
                try:
                    state["transfer"] = (*corner.transfer(LONG_AMPLITUDE), LONG_AMPLITUDE)
                except (SweepError, model.ModelError, rawfile.RawFileError, ValueError, KeyError, OSError) as error:
                    failures.append({"corner": name, "record": "transfer", "amplitude_uv": LONG_AMPLITUDE * 1e6,
                                     "status": f"failed: {error}"})
                state["spot"] = []
                for amplitude in SPOT_AMPLITUDES:
                    pair = (corner.tone("model_spot", amplitude, SPOT_PERIODS), corner.transistors(amplitude))
                    state["spot"].append(pair)
                    rows += pair
                    failures += [row for row in pair if row["status"] != "ok"]
            state["run_minutes"][name] = (time.monotonic() - began) / 60
            print(f"sweeps.py: {name} done in {state['run_minutes'][name]:.1f} min", flush=True)

    os.makedirs(output, exist_ok=True)
    write_csv(os.path.join(output, "sweeps.csv"), rows)
    plot(os.path.join(output, "sweeps.png"), state["summaries"])
    page(os.path.join(output, "sweeps.rst"), state)
    print(f"sweeps.py: {len(rows)} points, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
