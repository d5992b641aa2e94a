# ----------------------------------------------------------------------------
# noise.py    Input-referred noise contributions by block and device
# ----------------------------------------------------------------------------
"""Splits an ngspice noise summary (the noise2 plot, written with pts_per_summary
set) into devices and blocks.

    python -m curdrop.noise noise.raw --netlist cells.spice

prints the figures below, in uV rms, and the ten largest devices as text:

    noise_sum_uv = 1.587      root sum of squares of every device
    source_uv    = 0.573      thermopile resistance
    pair_uv      = 1.021      stage-1 input pair, both halves
    ...
"""

import argparse
import math
import re
import sys

from curdrop import rawfile

PREFIX = "inoise_total_"

# figure name and the device-name pattern it gathers
GROUPS = [
    ("source_uv",    r"^rtp$"),
    ("stage1_uv",    r"\.xstage1\."),
    ("trim_uv",      r"\.xtrim\."),
    ("stage2_uv",    r"\.xstage2\."),
    ("reference_uv", r"\.xreference\."),
    ("bias_uv",      r"\.xbias\."),
]

# Stage-1 groups are found by net, because an extracted stage 1 renumbers
# its devices and splits them into units.
ROLES = ("pair_uv", "rg1_uv", "rf1_uv")
STAGE1_DEVICE = re.compile(r"\.xstage1\.([^.]+)\.")

# the device total: a MOS or rppd instance, or a plain resistor
DEVICE = re.compile(r"^(n\..*\.(nsg13_hv_[np]mos|nr1)|r[a-z0-9]+)$")


def contributions(raw):
    """Device name to its input-referred rms noise, in V."""
    devices = {}
    for name in raw.names:
        lowered = name.lower()
        if lowered.startswith("v(") and lowered.endswith(")"):
            lowered = lowered[2:-1]
        if not lowered.startswith(PREFIX):
            continue
        device = lowered[len(PREFIX):].strip()
        if DEVICE.match(device):
            devices[device] = float(abs(raw[name][0]))
    if not devices:
        raise ValueError("no device contributions in the noise summary (pts_per_summary unset?)")
    return devices


def instances(lines, cell):
    """Instance name to (model, nets) inside one subcircuit of a netlist."""
    found, inside = {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xmr":
            values = [index for index, word in enumerate(words) if "=" in word]
            end = values[0] if values else len(words)
            found[keyword] = (words[end - 1].lower(), [net.lower() for net in words[1:end - 1]])
    if not found:
        raise ValueError(f"no subcircuit {cell} with devices in the netlist")
    return found


def stage1_roles(lines):
    """Stage-1 instance name to its group: pair, Rg1 or Rf1, by the nets it touches."""
    devices = instances(lines, "stage1")
    roles = {}
    resistors = {name: nets[:2] for name, (model, nets) in devices.items() if model == "rppd"}
    for name, (model, nets) in devices.items():
        if model == "sg13_hv_pmos" and nets[1] in ("inp", "inn"):
            roles[name] = "pair_uv"
    for name, nets in resistors.items():
        if set(nets) == {"inn", "ref"}:
            roles[name] = "rg1_uv"

    # Rf1 is every unit reached from fb1 through resistors, stopping at inn
    reached, frontier = {"fb1"}, ["fb1"]
    while frontier:
        net = frontier.pop()
        for name, nets in resistors.items():
            if net in nets and name not in roles:
                roles[name] = "rf1_uv"
                other = nets[1] if nets[0] == net else nets[0]
                if other not in reached and other != "inn":
                    reached.add(other)
                    frontier.append(other)
    for figure in ROLES:
        if figure not in roles.values():
            raise ValueError(f"no stage-1 device found for {figure}")
    return roles


def grouped(devices, roles):
    sums = {}
    for figure, pattern in GROUPS:
        expression = re.compile(pattern)
        sums[figure] = math.sqrt(sum(value**2 for device, value in devices.items() if expression.search(device)))
    for figure in ROLES:
        power = 0.0
        for device, value in devices.items():
            match = STAGE1_DEVICE.search(device)
            if match and roles.get(match[1]) == figure:
                power += value**2
        sums[figure] = math.sqrt(power)
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m curdrop.noise")
    parser.add_argument("raw", help="ngspice raw file of the noise2 plot")
    parser.add_argument("--netlist", required=True, help="the cells of the run, for the stage-1 groups")
    parser.add_argument("--tolerance", type=float, default=0.02, help="allowed relative gap between the device sum and the total")
    args = parser.parse_args(argv)
    try:
        raw = rawfile.read(args.raw)
        total = float(abs(raw["inoise_total"][0]))
        devices = contributions(raw)
        with open(args.netlist) as handle:
            roles = stage1_roles(handle.read().splitlines())
    except (rawfile.RawFileError, ValueError, OSError) as error:
        print(f"curdrop.noise: error: {error}", file=sys.stderr)
        return 1
    device_sum = math.sqrt(sum(value**2 for value in devices.values()))
    print(f"noise_sum_uv = {device_sum * 1e6:.4f}")
    for figure, value in grouped(devices, roles).items():
        print(f"{figure} = {value * 1e6:.4f}")
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:10]:
        print(f"  {value * 1e6:8.4f} uV  {device}")
    if not total > 0 or abs(device_sum / total - 1) > args.tolerance:
        print(f"curdrop.noise: error: devices add to {device_sum:.4e} V, the total is {total:.4e} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
