# ----------------------------------------------------------------------------
# mismatch.py    Mirror-only netlists and the mismatch datasheet page
# ----------------------------------------------------------------------------
"""Two steps of `make mismatch`.

    python doc/mismatch.py netlist build/netlist build/mismatch/netlist
    python doc/mismatch.py report build/mismatch doc/mismatch.rst
"""

import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")

# stage-1 NMOS and PMOS mirror devices and their rppd degeneration
MIRRORS = re.compile(r"^X(MDA|MDB|MOA|MOB|MPX|MPO)\d*$|^XRS[ABOP][A-F]?\d*$", re.IGNORECASE)
MIRROR_CELL = "stage1"

RUNS = ("full", "mirrors", "full_drift", "mirrors_drift")

DRIFT_FIGURES = ("residual_uv", "drift_cold_uv", "drift_hot_uv", "mid_drift_cold_uv", "mid_drift_hot_uv")

ROWS = [
    ("offset_untrimmed", "Before trim, mid-code, 27 C"),
    ("offset_trimmed", "After trim, 27 C"),
    ("offset_cold", "Code held, -40 C"),
    ("offset_hot", "Code held, 85 C"),
]


# ----------------------------------------------------------------------------
# Netlist with mismatch on the mirrors only
# ----------------------------------------------------------------------------

def mirrors_only(lines):
    """Netlist lines with mm_ok=0 on every kit device but the stage-1 mirrors."""
    result, cell, kept, cleared = [], None, 0, 0
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        if words and words[0][:1].upper() == "X" and any(word in DEVICES for word in words[1:]):
            if cell == MIRROR_CELL and MIRRORS.match(words[0]):
                kept += 1
            else:
                line = f"{line} mm_ok=0"
                cleared += 1
        result.append(line)
    return result, kept, cleared


def write_netlists(source, target):
    os.makedirs(target, exist_ok=True)
    kept = cleared = 0
    for name in sorted(os.listdir(source)):
        if not name.endswith(".spice"):
            continue
        with open(os.path.join(source, name)) as handle:
            lines, cell_kept, cell_cleared = mirrors_only(handle.read().splitlines())
        kept += cell_kept
        cleared += cell_cleared
        with open(os.path.join(target, name), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    # A renamed mirror device would silently leave the run without mismatch.
    if kept == 0 or cleared == 0:
        raise SystemExit(f"mismatch.py: {kept} mirror devices kept, {cleared} cleared in {source}")
    print(f"{target}: mismatch kept on {kept} stage-1 mirror devices, cleared on {cleared}")


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def read_run(folder):
    """Values of each offset row by sample, from the run's spec/values.csv."""
    values = {row: {} for row, _ in ROWS}
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            if record["row"] in values:
                sample = int(record["where"].rsplit(" ", 1)[1])
                values[record["row"]][sample] = float(record["value"])
    return values


def read_printed(folder, bench, names):
    """Figures each sample's command printed, by sample; a sample without all of them fails."""
    values = {name: {} for name in names}
    root = os.path.join(folder, "spec", bench)
    for entry in sorted(os.listdir(root)):
        sample = int(entry.rsplit("_", 1)[1])
        found = {}
        log = os.path.join(root, entry, "command.log")
        if not os.path.exists(log):
            continue
        for line in open(log, errors="replace"):
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in values:
                found[match.group(1)] = float(match.group(2))
        if len(found) != len(names):
            # a run that was stopped leaves its last samples unfinished, without an error
            if "error" in open(log, errors="replace").read().lower():
                raise SystemExit(f"mismatch.py: {root}/{entry} failed")
            continue
        for name, number in found.items():
            values[name][sample] = number
    return values


def statistics(numbers):
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (count - 1))
    return max(numbers), mean, sigma


def command_of(folder):
    path = os.path.join(folder, "command.txt")
    if not os.path.exists(path):
        raise SystemExit(f"mismatch.py: {path} is missing, so the run is not recorded")
    return open(path).read().strip()


def date_of(folder):
    stamp = os.path.getmtime(os.path.join(folder, "command.txt"))
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def report(root, output):
    folders = {name: os.path.join(root, name) for name in RUNS}
    full, mirrors = read_run(folders["full"]), read_run(folders["mirrors"])
    drifts = {name: read_printed(folders[name], "drift", DRIFT_FIGURES) for name in ("full_drift", "mirrors_drift")}
    seeds = {name: len(run["offset_cold"]) for name, run in (("full", full), ("mirrors", mirrors))}
    seeds.update({name: len(run["residual_uv"]) for name, run in drifts.items()})
    for name, run in (("full", full), ("mirrors", mirrors)):
        samples = len(os.listdir(os.path.join(folders[name], "spec", "offset")))
        if any(len(values) != samples for values in run.values()) or samples < 2:
            raise SystemExit(f"mismatch.py: run {name} gave figures for {seeds[name]} of {samples} samples")

    # the drift runs repeat the offset runs' trim, so their residuals must agree
    agreement = 0.0
    for offset_run, drift_run in ((full, drifts["full_drift"]), (mirrors, drifts["mirrors_drift"])):
        for sample, residual in drift_run["residual_uv"].items():
            agreement = max(agreement, abs(abs(residual) - offset_run["offset_trimmed"][sample]))
    if agreement > 0.5:
        raise SystemExit(f"mismatch.py: drift and offset runs trim differently, by up to {agreement:.3f} uV")

    full_rows = []
    for row, label in ROWS:
        largest, mean, sigma = statistics(list(full[row].values()))
        full_rows.append([label, f"{largest:.1f}", f"{mean:.1f}", f"{sigma:.1f}"])

    held_rows = []
    for row, label in ROWS[1:]:
        cells = [label]
        for run in (full, mirrors):
            cells += [f"{number:.1f}" for number in statistics(list(run[row].values()))]
        held_rows.append(cells)

    common = sorted(set(drifts["full_drift"]["residual_uv"]) & set(drifts["mirrors_drift"]["residual_uv"]))
    if len(common) < 20:
        raise SystemExit(f"mismatch.py: only {len(common)} seeds in both drift runs")
    for name in drifts:
        drifts[name] = {figure: {seed: values[seed] for seed in common} for figure, values in drifts[name].items()}

    drift_rows, share_rows = [], []
    for label, figure, middle in (("-40 C", "drift_cold_uv", "mid_drift_cold_uv"),
                                  ("85 C", "drift_hot_uv", "mid_drift_hot_uv")):
        for name, text in (("full_drift", "every device"), ("mirrors_drift", "stage-1 mirrors only")):
            _, mean, sigma = statistics(list(drifts[name][figure].values()))
            _, middle_mean, middle_sigma = statistics(list(drifts[name][middle].values()))
            drift_rows.append([label, text, f"{mean:.1f}", f"{sigma:.1f}", f"{middle_mean:.1f}", f"{middle_sigma:.1f}"])
        sigma_full = statistics(list(drifts["full_drift"][figure].values()))[2]
        sigma_mirrors = statistics(list(drifts["mirrors_drift"][figure].values()))[2]
        share_rows.append([label, f"{sigma_mirrors / sigma_full * 100:.0f} %",
                           f"{(sigma_mirrors / sigma_full) ** 2 * 100:.0f} %"])

    run_rows = [[name, f"{seeds[name]}", f"``{command_of(folder)}``", date_of(folder)]
                for name, folder in folders.items()]

    title = "Offset over mismatch"
    lines = [
        title,
        "=" * len(title),
        "",
        "The channel's input offset is trimmed at 27 C by the six-bit DAC on the",
        "stage-1 mirror nodes, and the code is held at -40 C and 85 C. The figures",
        "below come from the offset bench (``curdrop.offset search``) at the typical",
        "corner (tt, 3.3 V) on many more mismatch samples than the 20 of the",
        "sign-off, and from the same trim repeated by ``curdrop.drift``, which",
        "prints signed offsets. Offsets are input-referred.",
        "",
        "1. Every device",
        "---------------",
        "",
        f"With mismatch on every device, {seeds['full']} fixed seeds gave the offset",
        "magnitudes below.",
        "",
        *table(["Offset", "Largest (uV)", "Mean (uV)", "Sigma (uV)"], full_rows, [40, 20, 20, 20]),
        "",
        "2. Stage-1 mirrors only",
        "-----------------------",
        "",
        "The second run keeps mismatch on the stage-1 NMOS and PMOS mirror devices",
        "(MDA, MDB, MOA, MOB, MPX, MPO) and their rppd degeneration (RS), and sets",
        "``mm_ok=0`` on every other device, the stage-1 pair and cascodes included.",
        f"It drew the same {seeds['mirrors']} seeds, and each sample is trimmed at 27 C as in",
        "the full run. The table gives the trimmed and held-code magnitudes of both",
        "runs in uV.",
        "",
        *table(["Offset", "Every device, largest", "Every device, mean", "Every device, sigma",
                "Mirrors, largest", "Mirrors, mean", "Mirrors, sigma"], held_rows,
               [22, 13, 13, 13, 13, 13, 13]),
        "",
        "3. Drift with the code held",
        "---------------------------",
        "",
        "The drift of a sample is its signed held-code offset less its signed 27 C",
        "residual, so the trim step drops out of it. It was taken on the",
        f"{len(common)} seeds that both drift runs completed. The table gives the drift's",
        "mean and sigma over the samples in uV, and the same at mid-code, which",
        "leaves out the trim DAC's own change with temperature. The mean is common",
        "to every sample and is the channel's systematic drift.",
        "",
        *table(["Held at", "Mismatch on", "Drift mean", "Drift sigma", "Mid-code mean", "Mid-code sigma"],
               drift_rows, [14, 26, 15, 15, 15, 15]),
        "",
        "The mirrors' share of the drift from mismatch is the ratio of the two runs'",
        "drift sigmas, given below also as a share of the variance.",
        "",
        *table(["Held at", "Share of sigma", "Share of variance"], share_rows, [34, 33, 33]),
        "",
        "4. Runs",
        "-------",
        "",
        "Every run used the sign-off configuration's ngspice options on the",
        f"schematic netlists of commit {commit()} and the working tree. The drift runs'",
        "27 C residuals match the offset runs' trimmed offsets at every seed"
        + (", to the printed 0.001 uV." if agreement < 0.0005 else f", within {agreement:.3f} uV."),
        "",
        *table(["Run", "Seeds", "Command", "Date"], run_rows, [14, 8, 58, 20]),
        "",
        "This file is generated by ``doc/mismatch.py`` (``make mismatch``) from these runs.",
        "",
    ]
    with open(output, "w") as handle:
        handle.write("\n".join(lines))
    print(f"{output}: seeds {seeds}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/mismatch.py")
    steps = parser.add_subparsers(dest="step", required=True)
    netlist = steps.add_parser("netlist")
    netlist.add_argument("source")
    netlist.add_argument("target")
    page = steps.add_parser("report")
    page.add_argument("runs")
    page.add_argument("output")
    args = parser.parse_args(argv)
    if args.step == "netlist":
        write_netlists(args.source, args.target)
    else:
        report(args.runs, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
