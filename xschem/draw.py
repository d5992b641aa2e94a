#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw.py    Types a labelled xschem schematic from a device list
# ----------------------------------------------------------------------------
"""Usage: draw.py NAME.list NAME.sch

The list holds one device a line, in SPICE order, with the reason for its
size after a semicolon:

    .port in  inp
    M1 sg13_hv_pmos d g s b w=10u l=5u ng=2 ; weak inversion, 1/f area
    R1 rppd p m bn w=0.5u l=76u b=0 ; unit resistor
    RF rppd*31 out fb vss w=0.5u l=77u b=0 ; chain of 31 units, RF1 to RF31

Each pin gets a net label, each port an ipin, opin or iopin, and each
reason a text beside its device, so the drawing reads like the list.
"""

import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/sg13g2_pr")

# symbol, pin order, fixed properties
DEVICES = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "D G S B", "model=sg13_hv_nmos spiceprefix=X m=1"),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "D G S B", "model=sg13_hv_pmos spiceprefix=X m=1"),
    "rppd":         ("sg13g2_pr/rppd.sym",         "P M",     "model=rppd spiceprefix=X m=1"),
    "cap_cmim":     ("sg13g2_pr/cap_cmim.sym",     "c0 c1",   "model=cap_cmim spiceprefix=X m=1"),
    "cparasitic":   ("sg13g2_pr/cap_cpara.sym",    "c0 c1",   "model=cparasitic spiceprefix=X"),
}
PORTS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMNS = 6
PITCH_X = 520
PITCH_Y = 260


def pins(symbol):
    """Pin name to offset, from the symbol's pin boxes."""
    found = {}
    with open(os.path.join(KIT, os.path.basename(symbol))) as handle:
        for line in handle:
            match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
            if match:
                x1, y1, x2, y2 = map(float, match.groups()[:4])
                found[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return found


def parse(path):
    ports, devices = [], []
    with open(path) as handle:
        for raw in handle:
            line, _, reason = raw.partition(";")
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == ".port":
                ports += [(words[1], name) for name in words[2:]]
                continue
            name, model = words[0], words[1]
            model, _, repeat = model.partition("*")
            if model not in DEVICES:
                sys.exit(f"{path}: {name}: unknown device {model}")
            count = len(DEVICES[model][1].split()) + (model == "rppd")
            nets = words[2:2 + count]
            values = words[2 + count:]
            if len(nets) != count or not all("=" in value for value in values):
                sys.exit(f"{path}: {name}: expected {count} nets then key=value pairs")
            if repeat:
                # a series chain of identical units, NAME1 to NAMEn
                count = int(repeat)
                chain = [nets[0]] + [f"{name.lower()}_{index}" for index in range(1, count)] + [nets[1]]
                for index in range(count):
                    devices.append((f"{name}{index + 1}", model, [chain[index], chain[index + 1], *nets[2:]],
                                    values, reason.strip() if index == 0 else ""))
                continue
            devices.append((name, model, nets, values, reason.strip()))
    return ports, devices


def text(string):
    return string.replace("{", "\\{").replace("}", "\\}")


def draw(ports, devices, title):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{text(title)}}} 0 -300 0 0 0.6 0.6 {{}}"]
    for index, (direction, net) in enumerate(ports):
        out.append(f"C {{{PORTS[direction]}}} {-300} {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
    label = 0
    for index, (name, model, nets, values, reason) in enumerate(devices):
        symbol, order, fixed = DEVICES[model]
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        props = dict(value.split("=", 1) for value in values)
        if model == "rppd":
            props["body"] = nets[-1]
            nets = nets[:-1]
        body = " ".join([f"name={name}", *(f"{key}={value}" for key, value in props.items()), fixed])
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}}}")
        offsets = pins(symbol)
        for pin, net in zip(order.split(), nets):
            dx, dy = offsets[pin]
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + dx:g} {y + dy:g} 0 {int(dx > 0)} {{name=l{label} lab={net}}}")
        if reason:
            out.append(f"T {{{text(reason)}}} {x - 40} {y + 60} 0 0 0.25 0.25 {{}}")
    return "\n".join(out) + "\n"


def main():
    source, target = sys.argv[1:3]
    ports, devices = parse(source)
    name = os.path.splitext(os.path.basename(target))[0]
    title = f"{name}  (typed by xschem/draw.py from {os.path.basename(source)})"
    with open(target, "w") as handle:
        handle.write(draw(ports, devices, title))


if __name__ == "__main__":
    main()
