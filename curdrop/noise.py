# ----------------------------------------------------------------------------
# noise.py    Input-referred noise contributions by block and device
# ----------------------------------------------------------------------------
"""Splits an ngspice noise summary (the noise2 plot, written with pts_per_summary
set) into devices and blocks.

    python -m curdrop.noise noise.raw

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
    ("pair_uv",      r"\.xstage1\.xm[mp]\."),
    ("rg1_uv",       r"\.xstage1\.xrg\."),
    ("rf1_uv",       r"\.xstage1\.xrf\d+\."),
    ("stage1_uv",    r"\.xstage1\."),
    ("trim_uv",      r"\.xtrim\."),
    ("stage2_uv",    r"\.xstage2\."),
    ("reference_uv", r"\.xreference\."),
    ("bias_uv",      r"\.xbias\."),
]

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


def grouped(devices):
    sums = {}
    for figure, pattern in GROUPS:
        expression = re.compile(pattern)
        sums[figure] = math.sqrt(sum(value**2 for device, value in devices.items() if expression.search(device)))
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m curdrop.noise")
    parser.add_argument("raw", help="ngspice raw file of the noise2 plot")
    parser.add_argument("--tolerance", type=float, default=0.02, help="allowed relative gap between the device sum and the total")
    args = parser.parse_args(argv)
    try:
        raw = rawfile.read(args.raw)
        total = float(abs(raw["inoise_total"][0]))
        devices = contributions(raw)
    except (rawfile.RawFileError, ValueError, OSError) as error:
        print(f"curdrop.noise: error: {error}", file=sys.stderr)
        return 1
    device_sum = math.sqrt(sum(value**2 for value in devices.values()))
    print(f"noise_sum_uv = {device_sum * 1e6:.4f}")
    for figure, value in grouped(devices).items():
        print(f"{figure} = {value * 1e6:.4f}")
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:10]:
        print(f"  {value * 1e6:8.4f} uV  {device}")
    if not total > 0 or abs(device_sum / total - 1) > args.tolerance:
        print(f"curdrop.noise: error: devices add to {device_sum:.4e} V, the total is {total:.4e} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
