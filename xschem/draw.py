#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw.py    Types a labelled xschem schematic from a device list
# ----------------------------------------------------------------------------
"""Usage: draw.py NAME.list NAME.sch
       draw.py --frame PIXELS NAME.list

The list holds one device a line, in SPICE order, with its place on the
sheet (@COLUMN,ROW) and the reason for its size after a semicolon:

    .port in  inp
    M1 sg13_hv_pmos d g s b w=10u l=5u ng=2 @2,1 ; weak inversion, 1/f area
    R1 rppd p m bn w=0.5u l=76u b=0 @2,3 ; unit resistor
    RF rppd*31 out fb vss w=0.5u l=77u b=0 @6,4 ; chain of 31 units, RF1 to RF31

Columns run to the right and rows downwards, so a PMOS row sits above the
NMOS rows it feeds. Fractions centre a device between two others. A chain
is drawn as a meander of units that starts at its place.

Each pin gets a net label, each port an ipin, opin or iopin, and each
reason a text below its device, so the drawing reads like the list.

With --frame the sheet's image size and area are printed instead, as
"width height x1 y1 x2 y2" for xschem's print command.
"""

import math
import os
import re
import sys
import textwrap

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

# sheet grid
PITCH_X      = 200
PITCH_Y      = 200
PORT_X       = -360
PORT_Y       = 40
TITLE_Y      = -260
FRAME_MARGIN = 80

# chain meander
UNIT_X    = 60
UNIT_Y    = 120
ROW_UNITS = 9

# text
REASON_SIZE  = 0.22
REASON_WIDTH = 26
REASON_DROP  = 52

# device names, and MOS sizes above the gate label
NAME_SIZE  = 0.26
MOS_TEXT_X = -90
MOS_TEXT_Y = -50

PLACE = re.compile(r"^@(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# ----------------------------------------------------------------------------
# List
# ----------------------------------------------------------------------------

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
    """Ports and devices; a chain stays one entry with its unit count."""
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
            places = [PLACE.match(word) for word in words[2 + count:] if word.startswith("@")]
            values = [word for word in words[2 + count:] if not word.startswith("@")]
            if len(nets) != count or not all("=" in value for value in values):
                sys.exit(f"{path}: {name}: expected {count} nets then key=value pairs")
            if len(places) != 1 or not places[0]:
                sys.exit(f"{path}: {name}: expected one place, @COLUMN,ROW")
            place = (float(places[0][1]), float(places[0][2]))
            devices.append({"name": name, "model": model, "units": int(repeat or 1), "nets": nets,
                            "values": values, "place": place, "reason": reason.strip()})
    check_overlaps(path, devices)
    return ports, devices


def extent(device):
    """Width and height in grid cells."""
    if device["units"] == 1:
        return 1.0, 1.0
    across = min(device["units"], ROW_UNITS)
    rows = math.ceil(device["units"] / ROW_UNITS)
    return 1 + (across - 1) * UNIT_X / PITCH_X, 1 + (rows - 1) * UNIT_Y / PITCH_Y


def check_overlaps(path, devices):
    boxes = []
    for device in devices:
        (column, row), (width, height) = device["place"], extent(device)
        for name, left, top, right, bottom in boxes:
            if column < right - 1e-6 and left < column + width - 1e-6 \
                    and row < bottom - 1e-6 and top < row + height - 1e-6:
                sys.exit(f"{path}: {device['name']} overlaps {name}")
        boxes.append((device["name"], column, row, column + width, row + height))


def number(value):
    match = re.match(r"^([-+0-9.e]+)(meg|[fpnumk])?$", value.lower())
    if not match:
        sys.exit(f"cannot read the number {value}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def engineering(value):
    for suffix, scale in (("M", 1e6), ("k", 1e3)):
        if value >= scale:
            return f"{value / scale:.3g}{suffix}"
    return f"{value:.3g}"


def rppd_ohms(props):
    """Typical value, by the formula in the kit's rppd symbol."""
    width, length, bends = number(props["w"]), number(props["l"]), number(props.get("b", "0"))
    return 70e-6 / width + 260 * ((bends + 1) * length + (1.081 * (width + 6e-9) + 0.18e-6) * bends) / (width + 6e-9)


def cmim_farads(props):
    """Typical value, by the formula in the kit's cap_cmim symbol."""
    width, length = number(props["w"]), number(props["l"])
    return width * length * 1.5e-3 + 2 * (width + length) * 40e-12


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------

def text(string):
    return string.replace("{", "\\{").replace("}", "\\}")


class Sheet:
    def __init__(self, title):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{text(title)}}} {PORT_X} {TITLE_Y} 0 0 0.6 0.6 {{}}"]
        self.labels = 0

    def label(self, x, y, net, flip, symbol="lab_pin.sym"):
        self.labels += 1
        self.lines.append(f"C {{{symbol}}} {x:g} {y:g} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, string, size=REASON_SIZE):
        wrapped = "\n".join(line for part in string.split("\n") for line in textwrap.wrap(part, REASON_WIDTH))
        self.lines.append(f"T {{{text(wrapped)}}} {x:g} {y:g} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={net}}}")

    def instance(self, symbol, x, y, rotation, props):
        body = " ".join(f"{key}={value}" for key, value in props.items())
        self.lines.append(f"C {{{symbol}}} {x:g} {y:g} {rotation} 0 {{{body}}}")

    def result(self):
        return "\n".join(self.lines) + "\n"


def properties(device, name):
    props = {"name": name, **dict(value.split("=", 1) for value in device["values"])}
    if device["model"] == "rppd":
        # The kit's value is an expression that a headless print shows as
        # text, so the number is given here. No netlist format reads it.
        props["body"] = device["nets"][-1]
        props["value"] = engineering(rppd_ohms(props))
    props.update(dict(item.split("=", 1) for item in DEVICES[device["model"]][2].split()))
    return props


def draw_single(sheet, device, x, y):
    symbol, order, _ = DEVICES[device["model"]]
    props = properties(device, device["name"])
    if device["model"].startswith("sg13_hv_"):
        # The kit's size texts sit where the drain, source and bulk labels go,
        # so they are hidden and the size is written left of the gate.
        props["hide_texts"] = "true"
        sheet.note(x + MOS_TEXT_X, y + MOS_TEXT_Y, device["name"], NAME_SIZE)
        sheet.note(x + MOS_TEXT_X, y + MOS_TEXT_Y + 16, f"{props['w']}/{props['l']} ng={props['ng']}")
    if device["model"] == "cap_cmim":
        # The kit's value text is Tcl that a headless print leaves unevaluated.
        props["hide_texts"] = "true"
        sheet.note(x + 15, y - 29, device["name"], NAME_SIZE)
        sheet.note(x + 15, y - 12, f"cap_cmim\n{props['w']} x {props['l']}\nC={cmim_farads(props) * 1e15:.0f}f")
    sheet.instance(symbol, x, y, 0, props)
    offsets = pins(symbol)
    for pin, net in zip(order.split(), device["nets"]):
        dx, dy = offsets[pin]
        sheet.label(x + dx, y + dy, net, int(dx > 0))


def draw_chain(sheet, device, x, y):
    """Units in rows of ROW_UNITS, right then left, each entered from the top.

    Every row holds an odd number of units, so a row always ends on a bottom
    pin and drops straight down to the top pin of the row below.
    """
    name, units = device["name"], device["units"]
    first, last = device["nets"][:2]
    symbol = DEVICES["rppd"][0]
    nodes = [first] + [f"{name.lower()}_{index}" for index in range(1, units)] + [last]
    spots = []
    for index in range(units):
        row, step = divmod(index, ROW_UNITS)
        column = step if row % 2 == 0 else ROW_UNITS - 1 - step
        spots.append((x + column * UNIT_X, y + row * UNIT_Y, step % 2 == 0))
    for index, (unit_x, unit_y, down) in enumerate(spots):
        props = properties(device, f"{name}{index + 1}")
        props["hide_texts"] = "true"
        sheet.instance(symbol, unit_x, unit_y, 0 if down else 2, props)
    for index in range(1, units):
        (x1, y1, down), (x2, y2, _) = spots[index - 1], spots[index]
        end_y = y1 + 30 if down else y1 - 30
        start_y = y2 - 30 if y2 != y1 else end_y
        sheet.wire(x1, end_y, x2, start_y, nodes[index])
        if y2 == y1:
            sheet.label(max(x1, x2), end_y, nodes[index], 0, "lab_wire.sym")
        else:
            sheet.label(x1, (end_y + start_y) / 2, nodes[index], int(x1 > x))
    sheet.label(x, y - 30, first, 0)
    end_x, end_y, down = spots[-1]
    rightwards = (units - 1) // ROW_UNITS % 2 == 0
    sheet.label(end_x, end_y + (30 if down else -30), last, int(rightwards))
    props = properties(device, name)
    sheet.note(x - 30, y - 84, f"{name}1 to {name}{units}, {props['w']} x {props['l']}, {props['value']} each")


def draw(ports, devices, title):
    sheet = Sheet(title)
    for index, (direction, net) in enumerate(ports):
        sheet.lines.append(f"C {{{PORTS[direction]}}} {PORT_X} {index * PORT_Y} 0 0 {{name=p{index + 1} lab={net}}}")
    for device in devices:
        column, row = device["place"]
        x, y = round(column * PITCH_X), round(row * PITCH_Y)
        if device["units"] == 1:
            draw_single(sheet, device, x, y)
            drop = REASON_DROP
        else:
            draw_chain(sheet, device, x, y)
            drop = (math.ceil(device["units"] / ROW_UNITS) - 1) * UNIT_Y + REASON_DROP
        if device["reason"]:
            sheet.note(x - 40, y + drop, device["reason"])
    return sheet.result()


def frame(ports, devices, pixels):
    """Image size and sheet area that hold the ports, title and devices."""
    left, top = PORT_X - FRAME_MARGIN, TITLE_Y - FRAME_MARGIN
    right = max((device["place"][0] + extent(device)[0]) * PITCH_X for device in devices) + FRAME_MARGIN
    bottom = max((device["place"][1] + extent(device)[1]) * PITCH_Y for device in devices) + FRAME_MARGIN
    bottom = max(bottom, len(ports) * PORT_Y + FRAME_MARGIN)
    height = round(pixels * (bottom - top) / (right - left))
    return f"{pixels} {height} {left:g} {top:g} {right:g} {bottom:g}"


def main():
    if sys.argv[1] == "--frame":
        ports, devices = parse(sys.argv[3])
        print(frame(ports, devices, int(sys.argv[2])))
        return
    source, target = sys.argv[1:3]
    ports, devices = parse(source)
    name = os.path.splitext(os.path.basename(target))[0]
    title = f"{name}  (typed by xschem/draw.py from {os.path.basename(source)})"
    with open(target, "w") as handle:
        handle.write(draw(ports, devices, title))


if __name__ == "__main__":
    main()
