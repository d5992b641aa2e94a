# ----------------------------------------------------------------------------
# crossings.py    Crossing-corner datasheet page from signoff sim runs
# ----------------------------------------------------------------------------
"""Writes doc/crossings.rst from the runs of `make crossings`.

    python doc/crossings.py build/crossings doc/crossings.rst
"""

import argparse
import csv
import datetime
import os
import re
import sys
import tomllib

from mismatch import table

CONFIGURATIONS = ("signoff/curdrop.limits.toml", "signoff/curdrop.toml")

# folder, transistors, passives, supply, temperature
CROSSINGS = [
    ("ss_3v0_85c", "ss", "wcs", "3.0 V", "85 C"),
    ("ff_3v6_m40c", "ff", "bcs", "3.6 V", "-40 C"),
    ("ff_3v0_85c", "ff", "bcs", "3.0 V", "85 C"),
    ("ss_fast_passives", "ss", "bcs", "3.0 V", "-40 C"),
    ("ff_slow_passives", "ff", "wcs", "3.6 V", "85 C"),
]

BENCHES = ["gain", "stability", "stability_low", "stability_high", "noise", "dcstart", "power", "droplet", "psrr", "swing", "sample_hold",
           "span", "thd", "model", "powerdown", "pd_ramp", "idd_pd"]

# span bench figures that are not rows of their own
SPAN_FIGURES = ("span_low_mv", "span_high_mv")


def limits():
    """Every row of the channel's configuration: bench figure, min, max, unit, stretch."""
    rows = {}
    for path in CONFIGURATIONS:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def read_values(folder):
    values = {}
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(path):
        return values
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(float(record["value"]))
    return values


def log_text(folder, bench):
    """Every run log of a bench at a crossing, as one text."""
    text = []
    for root, _, files in os.walk(os.path.join(folder, "spec", bench)):
        text += [open(os.path.join(root, name), errors="replace").read() for name in files if name == "run.log"]
    return "\n".join(text)


def run_source(runs):
    """The commit that make crossings recorded before each run, if all agree."""
    found = set()
    for folder, *_ in CROSSINGS:
        path = os.path.join(runs, folder, "source.txt")
        found.add(open(path).read().strip() if os.path.exists(path) else "a commit that the run did not record")
    return found.pop() if len(found) == 1 else "several commits (" + "; ".join(sorted(found)) + ")"


def sweep_reach(folder, bench):
    """How far the bench's DC sweep of the terminal source reached, as written in its deck (edge_reach)."""
    for root, _, files in os.walk(os.path.join(folder, "spec", bench)):
        if "run.sp" in files:
            match = re.search(r"^ *let edge_reach *= *([\d.]+)m$", open(os.path.join(root, "run.sp")).read(), re.M)
            if match:
                return f"{match[1]} mV"
    raise SystemExit(f"crossings.py: no DC sweep found in the {bench} deck of {folder}")


def printed(folder, bench, names):
    """Figures a bench printed, from the logs of its run at that corner."""
    found = {}
    for root, _, files in os.walk(os.path.join(folder, "spec", bench)):
        for name in files:
            if name.endswith(".log"):
                for line in open(os.path.join(root, name), errors="replace"):
                    match = re.match(r"^(\w+) = (\S+)$", line.strip())
                    if match and match.group(1) in names:
                        found[match.group(1)] = float(match.group(2))
    return found


def worst(spec, numbers):
    if "max" in spec and "min" not in spec:
        return max(numbers)
    if "min" in spec and "max" not in spec:
        return min(numbers)
    middle = (spec.get("min", 0) + spec.get("max", 0)) / 2
    return max(numbers, key=lambda number: abs(number - middle))


def verdict(spec, number):
    if "min" not in spec and "max" not in spec:
        return "reported"
    holds = spec.get("min", -float("inf")) <= number <= spec.get("max", float("inf"))
    word = "met" if holds else "MISSED"
    return f"{word} (stretch)" if spec.get("stretch") else word


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return f"reported, {unit}".strip(", ")


def netlist_text(runs):
    """Which cells a run simulated from their layout, from the netlists it kept."""
    for folder, *_ in CROSSINGS:
        path = os.path.join(runs, folder, "netlists")
        if os.path.isdir(path):
            names = sorted(os.listdir(path))
            extracted = [name.split(".")[0] for name in names if ".schematic." not in name]
            schematics = [name.split(".")[0] for name in names if ".schematic." in name]
            if extracted and not schematics:
                return "every cell extracted from its layout"
            if extracted:
                return f"{', '.join(f'``{name}``' for name in extracted)} extracted from their layouts and the other cells as schematics"
            return "every cell as a schematic"
    return "no netlist recorded"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/crossings.py")
    parser.add_argument("runs")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    specs = limits()
    benches = set(BENCHES)
    names = [name for name, spec in specs.items() if spec["figure"].split(".")[0] in benches]
    runs = {folder: read_values(os.path.join(args.runs, folder)) for folder, *_ in CROSSINGS}


    missing, missed = [], []
    body = []
    for name in names:
        spec = specs[name]
        cells = [f"{name} ({limit_text(spec)})"]
        for folder, *_ in CROSSINGS:
            numbers = runs[folder].get(name)
            if not numbers:
                cells.append("no value")
                missing.append((folder, spec["figure"].split(".")[0]))
                continue
            number = worst(spec, numbers)
            cells.append(f"{number:.4g} {verdict(spec, number)}")
            if not spec.get("stretch") and "MISSED" in cells[-1]:
                missed.append((folder, name, number))
        body.append(cells)

    span_cells = ["trim span, codes 0 and 63 (mV)"]
    for folder, *_ in CROSSINGS:
        found = printed(os.path.join(args.runs, folder), "span", SPAN_FIGURES)
        if len(found) == len(SPAN_FIGURES):
            span_cells.append(f"{found['span_low_mv']:.3f} / +{found['span_high_mv']:.3f}")
        else:
            span_cells.append("no value")
            missing.append((folder, "span"))
    body.append(span_cells)

    commands = []
    for folder, *_ in CROSSINGS:
        path = os.path.join(args.runs, folder, "command.txt")
        commands.append([folder, f"``{open(path).read().strip()}``" if os.path.exists(path) else "not run"])
        if not os.path.exists(path):
            missing.append((folder, "every bench (not run)"))

    stamp = max((os.path.getmtime(os.path.join(args.runs, folder, "spec", "values.csv"))
                 for folder, *_ in CROSSINGS
                 if os.path.exists(os.path.join(args.runs, folder, "spec", "values.csv"))), default=None)
    date = (datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
            if stamp else "no run")

    title = "Crossing corners"
    lines = [
        title,
        "=" * len(title),
        "",
        "The specification's three corners move transistors, passives, supply and",
        "temperature together. The channel was also simulated where they cross,",
        "once, outside CI: slow transistors hot, fast transistors cold and at the",
        "low supply, and each process with the opposite rppd and MIM skew. Every",
        f"bench listed below ran at each crossing, with {netlist_text(args.runs)}.",
        "",
        "1. Crossings",
        "------------",
        "",
        "The table below defines the five crossings.",
        "",
        *table(["Crossing", "Transistors", "rppd and MIM", "Supply", "Temperature"],
               [list(crossing) for crossing in CROSSINGS], [28, 18, 18, 18, 18]),
        "",
        "2. Results",
        "----------",
        "",
        "Each cell gives the row's worst figure at that crossing in the row's unit,",
        "and whether the row holds there. Stretch rows gate nothing.",
        "",
        *table(["Row (limit)", *[folder for folder, *_ in CROSSINGS]], body, [30, 14, 14, 14, 14, 14]),
        "",
    ]
    if missed:
        lines += ["The rows below miss their limits at a crossing.", ""]
        lines += table(["Crossing", "Row", "Figure"],
                       [[folder, name, f"{number:.4g}"] for folder, name, number in missed], [30, 30, 40])
        lines.append("")
    else:
        lines += ["Every bound row holds wherever its bench gave a value." if missing
                  else "Every bound row holds at every crossing.", ""]
    if missing:
        lines += ["The benches below gave no value at a crossing, so their rows are not shown",
                  "to hold there.", ""]
        order = [folder for folder, *_ in CROSSINGS]
        unique = sorted(set(missing), key=lambda item: (order.index(item[0]), missing.index(item)))
        lines += table(["Crossing", "Bench"], [list(item) for item in unique], [40, 60])
        lines.append("")
        edges = [folder for folder, bench in unique if bench in ("stability_low", "swing")
                 and "linear range was not found" in log_text(os.path.join(args.runs, folder), bench)]
        if edges:
            reach = sweep_reach(os.path.join(args.runs, sorted(edges)[0]), "stability_low")
            lines += ["The low-edge stability bench and the swing bench find the edges of the",
                      f"linear range by DC sweeps out to plus and minus {reach} in these runs. At",
                      " and ".join(sorted(set(edges))) + " the gain still held within 1 % at",
                      f"-{reach}, so the low edge was not found and both benches stopped with an",
                      "error (doc/failures.rst, entry 29).", ""]
    lines += [
        "3. Runs",
        "-------",
        "",
        f"The runs were made on {date} on the netlists of {run_source(args.runs)}, with",
        "the commands below. ``benches/crossings.toml`` holds the two crossings of",
        "process against passives.",
        "",
        *table(["Crossing", "Command"], commands, [25, 75]),
        "",
        "This file is generated by ``doc/crossings.py`` (``make crossings``) from these runs.",
        "",
    ]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))
    print(f"{args.output}: {len(names)} rows at {len(CROSSINGS)} crossings, "
          f"{len(missed)} missed, {len(missing)} without a value")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
