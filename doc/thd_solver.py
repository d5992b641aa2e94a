# ----------------------------------------------------------------------------
# thd_solver.py    THD deck rerun at several solver tolerances
# ----------------------------------------------------------------------------
"""Reruns the THD deck of one signoff run folder at several reltol values.

    python doc/thd_solver.py RUN_FOLDER OUTPUT_FOLDER 1e-4 1e-5 1e-6

RUN_FOLDER is a corner folder of `signoff sim ... thd` (it holds run.sp and
cells.spice). Each copy replaces the deck's own reltol, lists the solver's
options after the transient, so the log shows the value in force, and is
read by the project's THD script.
"""

import os
import re
import shutil
import subprocess
import sys

THD_ARGUMENTS = ["--frequency", "100", "--periods", "4", "--output", "out",
                 "--minus", "ref", "--terminal", "tp", "--terminal-amplitude", "0.5e-3"]


def fail(message):
    print(f"thd_solver.py: {message}", file=sys.stderr)
    sys.exit(2)


def deck_at(text, reltol):
    lines = text.splitlines()
    own = [k for k, line in enumerate(lines) if re.match(r"\.options\s+reltol=", line)]
    runs = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(own) != 1 or len(runs) != 1:
        fail("the deck must hold one '.options reltol=' line and one tran line")
    lines[own[0]] = f".options reltol={reltol}"
    lines.insert(runs[0] + 1, "option")
    return "\n".join(lines) + "\n"


def solver_reltol(log):
    found = re.findall(r"^reltol\s+\(current\)\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        fail("the log shows no single reltol in force")
    return float(found[0])


def main(argv):
    if len(argv) < 3:
        fail("usage: thd_solver.py RUN_FOLDER OUTPUT_FOLDER RELTOL ...")
    source, target, values = argv[0], argv[1], argv[2:]
    with open(os.path.join(source, "run.sp")) as handle:
        text = handle.read()
    init = os.path.join(source, "..", "..", "..", "spice", ".spiceinit")
    if not os.path.isfile(init):
        fail(f"no .spiceinit at {init}")

    rows = []
    for value in values:
        folder = os.path.join(target, f"reltol_{value}")
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(source, "cells.spice"), folder)
        shutil.copy(init, folder)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck_at(text, value))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)
        if run.returncode != 0 or not os.path.isfile(os.path.join(folder, "thd.raw")):
            fail(f"ngspice failed at reltol {value}, see {folder}/run.log")
        in_force = solver_reltol(log)
        if abs(in_force / float(value) - 1) > 1e-9:
            fail(f"asked for reltol {value}, the solver ran at {in_force}")
        post = subprocess.run([sys.executable, "-m", "curdrop.thd", os.path.join(folder, "thd.raw"), *THD_ARGUMENTS],
                              capture_output=True, text=True)
        if post.returncode != 0:
            fail(f"curdrop.thd failed at reltol {value}: {post.stderr.strip()}")
        with open(os.path.join(folder, "thd.log"), "w") as handle:
            handle.write(post.stdout)
        figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", post.stdout, re.MULTILINE))
        rows.append((value, in_force, figures))

    for value, in_force, figures in rows:
        shown = ", ".join(f"{name} = {number}" for name, number in figures.items())
        print(f"reltol {value} (log: {in_force:g}): {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
