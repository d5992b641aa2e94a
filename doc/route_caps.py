# ----------------------------------------------------------------------------
# route_caps.py    Capacitance that the top routes add on the channel nets
# ----------------------------------------------------------------------------
"""Extracted capacitance of the drawn curdrop on inp, ref, a, b, fb1 and out,
against the sum over the leaves extracted alone, from a signoff run folder.

    python3 doc/route_caps.py build/signoff

Capacitors inside one net of curdrop (between two leaf nets that curdrop
joins, such as out2 and fb2) are left out of both sums.
"""

import sys


def elements(path):
    for line in open(path):
        w = line.split()
        if w and w[0][:1] in "Cc" and len(w) >= 4:
            yield w[1], w[2], float(w[3])


base = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
maps = {
    "stage1": {"inp": "inp", "ref": "ref", "a": "a", "b": "b", "fb1": "fb1", "out1": "fb1"},
    "stage2": {"ref": "ref", "inp": "fb1", "fb2": "out", "out2": "out"},
    "trim_dac": {"ref": "ref", "a": "a", "b": "b"},
    "reference": {"buf": "ref", "buf_fb": "ref"},
    "bias": {},
}
flatname = {"inp": "inp", "ref": "ref", "a": "xchannel_a", "b": "xchannel_b", "fb1": "fb1", "out": "out"}
leaves = {n: 0.0 for n in flatname}
for leaf, m in maps.items():
    for x, y, v in elements(f"{base}/{leaf}/netlists/{leaf}.spice"):
        fx, fy = m.get(x), m.get(y)
        if fx and fx == fy:
            continue
        for f in {fx, fy} - {None}:
            leaves[f] += v
flat = {n: 0.0 for n in flatname}
rev = {v: k for k, v in flatname.items()}
for x, y, v in elements(f"{base}/curdrop/netlists/curdrop.spice"):
    if x == y:
        continue
    for f in {rev.get(x), rev.get(y)} - {None}:
        flat[f] += v
for n in flatname:
    print(f"{n:4s} curdrop {flat[n]*1e15:8.1f} fF   leaves {leaves[n]*1e15:8.1f} fF   top routes add {(flat[n]-leaves[n])*1e15:7.1f} fF")
