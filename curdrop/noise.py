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

and, for a flat curdrop, shared_uv for the devices on no leaf's inner net.
"""

import argparse
import math
import re
import sys

from curdrop import rawfile
from curdrop.netlist import is_flat

PREFIX = "inoise_total_"

# block figures, by the instance name of each leaf
BLOCKS = {
    "xstage1":    "stage1_uv",
    "xtrim":      "trim_uv",
    "xstage2":    "stage2_uv",
    "xreference": "reference_uv",
    "xbias":      "bias_uv",
}
SOURCE = "rtp"

# Stage-1 groups are found by net, because an extracted stage 1 renumbers
# its devices and splits them into units.
ROLES = ("pair_uv", "rg1_uv", "rf1_uv")
HIERARCHICAL = re.compile(r"\.xchannel\.(x[a-z0-9]+)\.([^.]+)\.")

# The drawn curdrop is one flat subcircuit: its devices sit right under the
# bench's instance, and a leaf's inner nets carry the leaf's instance name.
FLAT = re.compile(r"^n\.xdut\.([^.]+)\.")
FLAT_NET = re.compile(r"^xchannel_(x[a-z0-9]+)_")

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
    if is_flat(lines):
        devices, inner = instances(lines, "curdrop"), "xchannel_xstage1_"
    else:
        devices, inner = instances(lines, "stage1"), ""
    inn = inner + "inn"
    roles = {}
    resistors = {name: nets[:2] for name, (model, nets) in devices.items() if model == "rppd"}
    for name, (model, nets) in devices.items():
        if model == "sg13_hv_pmos" and nets[1] in ("inp", inn):
            roles[name] = "pair_uv"
    for name, nets in resistors.items():
        if set(nets) == {inn, "ref"}:
            roles[name] = "rg1_uv"

    # Rf1 is every unit reached from fb1 through resistors, stopping at inn
    reached, frontier = {"fb1"}, ["fb1"]
    while frontier:
        net = frontier.pop()
        for name, nets in resistors.items():
            if net in nets and name not in roles:
                roles[name] = "rf1_uv"
                other = nets[1] if nets[0] == net else nets[0]
                if other not in reached and other != inn:
                    reached.add(other)
                    frontier.append(other)
    for figure in ROLES:
        if figure not in roles.values():
            raise ValueError(f"no stage-1 device found for {figure}")
    return roles


def flat_blocks(lines):
    """Instance name to leaf instance, for a flat curdrop, by the inner nets of each device.

    A net that Magic named by place (net_...) joins units in series inside
    one leaf, so a device on such a net goes with the device it shares it with.
    """
    devices, blocks = instances(lines, "curdrop"), {}
    for name, (model, nets) in devices.items():
        leaves = {match[1] for match in map(FLAT_NET.match, nets) if match}
        if len(leaves) > 1:
            raise ValueError(f"{name} touches the inner nets of {', '.join(sorted(leaves))}")
        if leaves:
            blocks[name] = leaves.pop()
    placed = True
    while placed:
        placed = False
        series = {net: blocks[name] for name, (model, nets) in devices.items() if name in blocks
                  for net in nets if net.startswith("net_")}
        for name, (model, nets) in devices.items():
            leaf = next((series[net] for net in nets if net in series), None)
            if name not in blocks and leaf:
                blocks[name] = leaf
                placed = True
    return blocks


def locate(device, blocks):
    """(leaf instance, device instance) of a device total, or (None, None)."""
    match = HIERARCHICAL.search(device)
    if match:
        return match[1], match[2]
    match = FLAT.match(device)
    if match and blocks is not None:
        return blocks.get(match[1]), match[1]
    return None, None


def grouped(devices, roles, blocks=None):
    """Figures from device totals. blocks maps the devices of a flat curdrop to their leaves."""
    powers = dict.fromkeys(["source_uv", *BLOCKS.values(), "shared_uv", *ROLES], 0.0)
    for device, value in devices.items():
        if device == SOURCE:
            powers["source_uv"] += value**2
            continue
        leaf, instance = locate(device, blocks)
        if leaf in BLOCKS:
            powers[BLOCKS[leaf]] += value**2
        elif blocks is not None:
            powers["shared_uv"] += value**2
        if leaf == "xstage1" and roles.get(instance) in ROLES:
            powers[roles[instance]] += value**2
    return {figure: math.sqrt(power) for figure, power in powers.items()}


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
            lines = handle.read().splitlines()
        roles = stage1_roles(lines)
        blocks = flat_blocks(lines) if is_flat(lines) else None
    except (rawfile.RawFileError, ValueError, OSError) as error:
        print(f"curdrop.noise: error: {error}", file=sys.stderr)
        return 1
    device_sum = math.sqrt(sum(value**2 for value in devices.values()))
    print(f"noise_sum_uv = {device_sum * 1e6:.4f}")
    for figure, value in grouped(devices, roles, blocks).items():
        print(f"{figure} = {value * 1e6:.4f}")
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:10]:
        print(f"  {value * 1e6:8.4f} uV  {device}")
    if not total > 0 or abs(device_sum / total - 1) > args.tolerance:
        print(f"curdrop.noise: error: devices add to {device_sum:.4e} V, the total is {total:.4e} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
