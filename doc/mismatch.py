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
import tomllib

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")

# stage-1 NMOS and PMOS mirror devices and their rppd degeneration
MIRRORS = re.compile(r"^X(MDA|MDB|MOA|MOB|MPX|MPO)\d*$|^XRS[ABOP][A-F]?\d*$", re.IGNORECASE)
MIRROR_CELL = "stage1"

RUNS = ("full", "mirrors", "full_drift", "mirrors_drift",
        "slow_cold", "slow_cold_drift", "fast_hot", "fast_hot_drift")

# offset run and drift run of each corner, every device
CORNER_RUNS = (("typical", "full", "full_drift"),
               ("slow_cold", "slow_cold", "slow_cold_drift"),
               ("fast_hot", "fast_hot", "fast_hot_drift"))
LIMITS = "signoff/curdrop.limits.toml"

DRIFT_FIGURES = ("residual_uv", "held_cold_uv", "held_hot_uv", "drift_cold_uv", "drift_hot_uv",
                 "mid_drift_cold_uv", "mid_drift_hot_uv")

# trim and held-code temperatures of curdrop/offset.py
ROOM, COLD, HOT = 27.0, -40.0, 85.0

# drift quoted for chopped instrumentation amplifiers
CHOPPED_UV_PER_C = 0.1

# offset rows and the figures of curdrop.offset that they read
OFFSET_FIGURES = {
    "offset_untrimmed": "untrimmed_uv",
    "offset_trimmed":   "trimmed_uv",
    "offset_cold":      "cold_uv",
    "offset_hot":       "hot_uv",
}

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
    """Values of each offset row by sample, from what each sample's command printed.

    signoff writes no values.csv for a run in which a sample failed, so the
    figures are read from the samples' logs, which values.csv repeats.
    """
    printed = read_printed(folder, "offset", tuple(OFFSET_FIGURES.values()))
    return {row: printed[figure] for row, figure in OFFSET_FIGURES.items()}


def failed_samples(folder, bench):
    """Samples whose command stopped with an error, and the error line, by sample."""
    failed = {}
    root = os.path.join(folder, "spec", bench)
    for entry in sorted(os.listdir(root)):
        log = os.path.join(root, entry, "command.log")
        if not os.path.exists(log):
            continue
        errors = [line.strip() for line in open(log, errors="replace") if "error:" in line.lower()]
        if errors:
            failed[int(entry.rsplit("_", 1)[1])] = errors[-1]
    return failed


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
            # failed samples are listed by failed_samples, and check_count
            # fails a run that was stopped with samples unfinished
            continue
        for name, number in found.items():
            values[name][sample] = number
    return values


def statistics(numbers):
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (count - 1))
    return max(numbers), mean, sigma


def requested_samples(folder):
    """Samples that the run's command asked for."""
    match = re.search(r"--samples (\d+)", command_of(folder))
    if not match:
        raise SystemExit(f"mismatch.py: {folder}/command.txt names no sample count")
    return int(match.group(1))


def check_count(name, folder, bench, values, failed):
    """Fail unless every sample that the run asked for gave every figure or failed with an error."""
    asked = requested_samples(folder)
    started = len(os.listdir(os.path.join(folder, "spec", bench)))
    counts = sorted({len(numbers) for numbers in values.values()})
    completed = asked - len(failed)
    if started != asked or counts != [completed] or completed < 2:
        raise SystemExit(f"mismatch.py: run {name} asked for {asked} samples, started {started}, "
                         f"{len(failed)} failed, and gave figures for {' or '.join(str(count) for count in counts)}")
    return completed


def box_drift(run):
    """Each seed's drift in uV/C, the larger of its held-code changes over their temperature spans."""
    return [max(abs(run["held_cold_uv"][seed] - residual) / (ROOM - COLD),
                abs(run["held_hot_uv"][seed] - residual) / (HOT - ROOM))
            for seed, residual in run["residual_uv"].items()]


def process_of(corner):
    """Process of a corner of the specification, and its supply as in "3.0 V"."""
    with open(LIMITS, "rb") as handle:
        for entry in tomllib.load(handle)["corner"]:
            if entry["name"] == corner:
                return entry["process"], f"{entry['vdd']:.1f} V"
    raise SystemExit(f"mismatch.py: corner {corner} is not in {LIMITS}")


def command_of(folder):
    path = os.path.join(folder, "command.txt")
    if not os.path.exists(path):
        raise SystemExit(f"mismatch.py: {path} is missing, so the run is not recorded")
    return open(path).read().strip()


def date_of(folder):
    stamp = os.path.getmtime(os.path.join(folder, "command.txt"))
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# the folders whose files reach a simulation run
SOURCES = ["xschem", "spice", "layout", "benches", "curdrop", "model", "signoff", "Makefile"]


def commit():
    """The commit of the sources, and whether they held uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"commit {head}" + (" with uncommitted changes to its sources" if changed else "")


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
    missing = [name for name, folder in folders.items() if not os.path.isdir(folder)]
    if missing:
        raise SystemExit(f"mismatch.py: {root} lacks the runs {', '.join(missing)}")
    offsets = {name: read_run(folders[name]) for name in RUNS if not name.endswith("_drift")}
    drifts = {name: read_printed(folders[name], "drift", DRIFT_FIGURES) for name in RUNS if name.endswith("_drift")}
    failed = {name: failed_samples(folders[name], "drift" if name.endswith("_drift") else "offset") for name in RUNS}
    seeds = {name: check_count(name, folders[name], "offset", run, failed[name]) for name, run in offsets.items()}
    seeds.update({name: check_count(name, folders[name], "drift", run, failed[name]) for name, run in drifts.items()})
    asked = {name: requested_samples(folders[name]) for name in RUNS}
    full, mirrors = offsets["full"], offsets["mirrors"]

    # The ss and ff corners carry -40 C and 85 C, so their runs must have set 27 C for the trim.
    for corner, offset_name, drift_name in CORNER_RUNS[1:]:
        for name, bench in ((offset_name, "offset"), (drift_name, "drift")):
            entries = os.listdir(os.path.join(folders[name], "spec", bench))
            if not all(entry.startswith(f"{corner}_temp_{ROOM:g}") for entry in entries):
                raise SystemExit(f"mismatch.py: run {name} did not run {corner} at {ROOM:g} C")

    # the drift runs repeat the offset runs' trim, so their residuals must agree
    agreement = 0.0
    pairs = [("full", "full_drift"), ("mirrors", "mirrors_drift"), *[run[1:] for run in CORNER_RUNS[1:]]]
    for offset_name, drift_name in pairs:
        either = set(failed[offset_name]) | set(failed[drift_name])
        if set(drifts[drift_name]["residual_uv"]) - either != set(offsets[offset_name]["offset_trimmed"]) - either:
            raise SystemExit(f"mismatch.py: runs {offset_name} and {drift_name} drew different seeds")
        for sample, residual in drifts[drift_name]["residual_uv"].items():
            if sample in either:
                continue
            agreement = max(agreement, abs(abs(residual) - offsets[offset_name]["offset_trimmed"][sample]))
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
    for name in ("full_drift", "mirrors_drift"):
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

    processes = {corner: process_of(corner) for corner, _, _ in CORNER_RUNS}
    slow, fast = (" process at ".join(processes[corner]) for corner in ("slow_cold", "fast_hot"))
    corner_rows = []
    for row, label in ROWS:
        cells = [label]
        for _, offset_name, _ in CORNER_RUNS:
            cells += [f"{number:.1f}" for number in statistics(list(offsets[offset_name][row].values()))]
        corner_rows.append(cells)
    corner_header = ["Offset"] + [f"{processes[corner][0]}, {figure}" for corner, _, _ in CORNER_RUNS
                                  for figure in ("largest", "mean", "sigma")]
    corner_seeds = {asked[offset_name] for _, offset_name, _ in CORNER_RUNS[1:]}
    if len(corner_seeds) != 1:
        raise SystemExit(f"mismatch.py: the ss and ff runs drew {sorted(corner_seeds)} seeds")
    corner_seeds = corner_seeds.pop()
    first_seeds = [1, corner_seeds]
    failed_rows = [[name, f"{sample}", f"``{error}``"] for name in RUNS for sample, error in sorted(failed[name].items())]
    if failed_rows:
        failed_text = ["The samples below stopped with an error and are left out of every",
                       "figure of their run. A seed that failed in one of a pair of runs is",
                       "left out of the pair's comparison only.", "",
                       *table(["Run", "Seed", "Last error"], failed_rows, [16, 8, 76]), ""]
    else:
        failed_text = ["Every sample of every run completed.", ""]

    box_rows, box_means, box_worst = [], {}, {}
    for corner, _, drift_name in CORNER_RUNS:
        per_seed = box_drift(drifts[drift_name])
        box_means[corner], box_worst[corner] = sum(per_seed) / len(per_seed), max(per_seed)
        box_rows.append([" at ".join(processes[corner]), f"{len(per_seed)}", f"{box_means[corner]:.3f}",
                         f"{box_worst[corner]:.3f}"])
    typical_ratio = box_means["typical"] / CHOPPED_UV_PER_C
    worst_ratio = max(box_worst.values()) / CHOPPED_UV_PER_C

    run_rows = [[name, f"{seeds[name]} of {asked[name]}", f"``{command_of(folder)}``", date_of(folder)]
                for name, folder in folders.items()]

    title = "Offset over mismatch"
    lines = [
        title,
        "=" * len(title),
        "",
        "The channel's input offset is trimmed at 27 C by the six-bit DAC on the",
        "stage-1 mirror nodes, and the code is held at -40 C and 85 C. The figures",
        "below come from the offset bench (``curdrop.offset search``) at the typical",
        f"corner ({', '.join(processes['typical'])}) on many more mismatch samples than the 20 of the",
        "sign-off, and from the same trim repeated by ``curdrop.drift``, which",
        f"prints signed offsets. The first {corner_seeds} seeds were also run on the {slow}",
        f"and the {fast}, trimmed in the same way. Offsets are input-referred.",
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
        "4. Process corners",
        "------------------",
        "",
        f"With mismatch on every device, seeds {first_seeds[0]} to {first_seeds[-1]} were also drawn on the",
        f"{slow} and on the {fast}. Each sample is trimmed at",
        "27 C and its code held at -40 C and 85 C, as at typical. The table gives the",
        f"offset magnitudes in uV beside those of the {seeds['full']} typical seeds, over the",
        f"{seeds[CORNER_RUNS[1][1]]} ss and {seeds[CORNER_RUNS[2][1]]} ff seeds that completed (section 6 lists those that",
        f"failed). The typical largest is taken over about {seeds['full'] / corner_seeds:g} times as many samples as the others.",
        "",
        *table(corner_header, corner_rows, [19, 9, 9, 9, 9, 9, 9, 9, 9, 9]),
        "",
        "5. Offset drift",
        "---------------",
        "",
        "The drift after trim is taken from each seed's signed offsets at 27 C,",
        "-40 C and 85 C with the code held, in the drift runs. Each seed's drift is",
        f"the larger of its change to -40 C over {ROOM - COLD:.0f} C and its change to 85 C over",
        f"{HOT - ROOM:.0f} C, which is the box method of amplifier datasheets. The table gives",
        "the mean and the worst of that drift over the seeds of each process.",
        "",
        *table(["Process", "Seeds", "Mean (uV/C)", "Worst (uV/C)"], box_rows, [34, 14, 26, 26]),
        "",
        f"Chopped instrumentation amplifiers quote about {CHOPPED_UV_PER_C:g} uV/C. The typical mean",
        f"here is {typical_ratio:.1f} times that figure, and the worst seed of the three processes",
        f"{worst_ratio:.0f} times.",
        "",
        "6. Failed samples",
        "-----------------",
        "",
        *failed_text,
        "7. Runs",
        "-------",
        "",
        "Every run used the sign-off configuration's ngspice options on the",
        f"schematic netlists of {commit()}. The drift runs'",
        "27 C residuals match the offset runs' trimmed offsets at every seed that both completed"
        + (", to the printed 0.001 uV." if agreement < 0.0005 else f", within {agreement:.3f} uV."),
        "The ss and ff runs set temp=27 because those corners carry -40 C and 85 C",
        "of their own. The benches then hold the code at -40 C and 85 C themselves.",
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
