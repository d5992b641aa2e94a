# ----------------------------------------------------------------------------
# offset.py    Offset trim bench and trim DAC span bench
# ----------------------------------------------------------------------------
"""Command benches run by signoff, one corner and sample a run.

    python -m curdrop.offset search     trim at 27 C, code held at -40 C and 85 C
    python -m curdrop.offset span       trim DAC span and bit weights, no mismatch

The circuit comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the top
cell in spice/curdrop.spice. Offsets are input-referred: minus the DC value
of the thermopile terminal source that returns out to ref.

With --leaves DIR, each DIR/*.spice whose subcircuit the netlist lacks is
added, so that a configuration listing one drawn leaf runs the other leaves
as their schematics.

The terminal source is a plain DC source, and the null is found by secant
steps on it from Python, so each operating point is the open channel with a
fixed input, as in the deck benches. (A servo source driven from out - ref
put a loop gain of 10400 round the whole channel; on the extracted stage 1
its operating points failed and its transient fallback rang.)
"""

import argparse
import glob
import os
import sys

from curdrop import trim
from curdrop.ngspice import Session, SimulationError

BITS = 6
MID_CODE = 32
NOMINAL_GAIN = 1040.0
NULL_TOLERANCE = 10e-6
NULL_STEPS = 12
LINEAR_SWING = 1.0
NOMINAL_LSB = 140e-6
ROOM, COLD, HOT = 27.0, -40.0, 85.0
SPAN_MIN = 3e-3
DEAD_BIAS_UA = 1.0
BIAS_RESISTOR = 27e3
DEAD_REF_MV = 100.0

# The null holds out within NULL_TOLERANCE of ref, 0.01 uV at the input.
FIXTURE = """
vdd   vdd 0 dc {vdd}
xdut  vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 trim5 curdrop
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p
""" + "".join(f"vtrim{bit} trim{bit} 0 dc 0\n" for bit in range(BITS))


# ----------------------------------------------------------------------------
# Null
# ----------------------------------------------------------------------------

def solve_null(error_at, guess, slope=NOMINAL_GAIN, tolerance=NULL_TOLERANCE, steps=NULL_STEPS):
    """Terminal source x where error_at(x) = out - ref is within tolerance of 0.

    Secant steps from guess, starting with the nominal slope. A step from a
    railed output (beyond LINEAR_SWING), or one whose secant slope is not
    positive and at least a tenth of the nominal one, uses the nominal
    slope. Returns (x, error, slope); raises NullError after steps
    operating points.
    """
    x, error = guess, error_at(guess)
    for _ in range(steps):
        if abs(error) <= tolerance:
            return x, error, slope
        step = -error / slope
        x_next = x + step
        error_next = error_at(x_next)
        secant = (error_next - error) / step
        linear = abs(error) < LINEAR_SWING and abs(error_next) < LINEAR_SWING
        slope = secant if linear and secant >= NOMINAL_GAIN / 10 else NOMINAL_GAIN
        x, error = x_next, error_next
    if abs(error) <= tolerance:
        return x, error, slope
    raise trim.NullError(f"out - ref still {error * 1e3:.4g} mV after {steps} steps, at {x * 1e6:.4g} uV")


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

PLANTED = "v.xdut.xchannel.xstage1.vplanted"
PLANTED_VOLTS = 1e-3


def plant_source(lines):
    """Netlist copy with a DC source in series with the stage-1 pair gates on inn.

    The gates are found by net, not by name, because an extracted stage 1
    renumbers its devices and may split the pair into units.
    """
    planted, inside, moved = [], False, 0
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "stage1"]:
            inside = True
        elif words[:1] == [".ends"]:
            if inside and moved:
                planted.append("vplanted inn_planted inn dc 0")
            inside = False
        if inside and len(words) > 5 and words[0][:1].lower() == "x" and "sg13_hv_pmos" in words and words[2] == "inn":
            planted.append(" ".join([words[0], words[1], "inn_planted", *words[3:]]))
            moved += 1
            continue
        planted.append(line)
    if not moved:
        raise SimulationError("no stage-1 pair gate on inn to plant the test source at")
    return planted


def subcircuits(lines):
    """Names of the subcircuits defined in lines, in lower case."""
    names = set()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def add_leaves(lines, folder):
    """lines followed by each folder/*.spice that defines no subcircuit already there.

    A file is taken whole or not at all, in name order.
    """
    paths = sorted(glob.glob(os.path.join(folder, "*.spice")))
    if not paths:
        raise SimulationError(f"no leaf netlists in {folder}")
    lines = list(lines)
    defined = subcircuits(lines)
    for path in paths:
        with open(path) as handle:
            leaf = handle.read().splitlines()
        names = subcircuits(leaf)
        if names and not names & defined:
            lines += leaf
            defined |= names
    return lines


class Channel:
    """The channel in one ngspice session, with its trim pins and source."""

    def __init__(self, log, planted=False, leaves=None):
        vdd = float(os.environ["SIGNOFF_VDD"])
        lines = []
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            with open(os.environ[variable]) as handle:
                lines += handle.read().splitlines()
        if leaves:
            lines = add_leaves(lines, leaves)
        if planted:
            lines = plant_source(lines)
        with open("spice/curdrop.spice") as handle:
            lines += handle.read().splitlines()
        lines += FIXTURE.replace("{vdd}", repr(vdd)).splitlines()
        lines.append(".end")
        self.vdd = vdd
        self.session = Session(lines, log)
        self.code = None
        self.source = 0.0
        self.slope = NOMINAL_GAIN
        self.nulls = {}
        self.temperature = None
        self.set_temperature(float(os.environ.get("SIGNOFF_TEMP", ROOM)))

    def set_temperature(self, celsius):
        self.session.command(f"option temp={celsius:g}")
        self.temperature = celsius

    def set_code(self, code):
        if code != self.code:
            for bit in range(BITS):
                level = self.vdd if code >> bit & 1 else 0.0
                self.session.command(f"alter vtrim{bit} dc = {level!r}")
            self.code = code

    def error_at(self, source):
        """out - ref at an operating point with the terminal source at source."""
        self.session.command(f"alter vterm dc = {source!r}")
        self.source = source
        self.session.op()
        error = self.session.value("out") - self.session.value("ref")
        self.session.note(f"vterm {source!r} V: out - ref {error!r} V")
        return error

    def null(self, guess=None):
        """Terminal source that holds out at ref, and out - ref there.

        The search starts from guess, or else from the source of the last
        operating point.
        """
        start = self.source if guess is None else guess
        source, error, self.slope = solve_null(self.error_at, start, self.slope)
        return source, error

    def alive(self, label=""):
        """Bias current in uA and ref - vdd/2 in mV, printed; a dead channel raises."""
        self.null()
        ibias_ua = self.session.value("xdut.xchannel.xbias.rtop") / BIAS_RESISTOR * 1e6
        ref_offset_mv = (self.session.value("ref") - self.vdd / 2) * 1e3
        print(f"ibias{label}_ua = {ibias_ua:.4g}")
        print(f"ref_offset{label}_mv = {ref_offset_mv:.4g}")
        if ibias_ua < DEAD_BIAS_UA or abs(ref_offset_mv) > DEAD_REF_MV:
            raise SimulationError(f"bias or reference is dead: {ibias_ua:.3g} uA, ref {ref_offset_mv:.3g} mV from mid-supply")

    def guess(self, code):
        """Null source expected at code, from the nearest code nulled at this temperature."""
        known = self.nulls.get(self.temperature, {})
        if not known:
            return self.source
        nearest = min(known, key=lambda other: abs(other - code))
        low, high = min(known), max(known)
        lsb = (known[low] - known[high]) / (high - low) if high > low else NOMINAL_LSB
        return known[nearest] - (code - nearest) * lsb

    def forget(self):
        """Drop the nulls found so far, after a change to the circuit."""
        self.nulls = {}

    def offset(self, code):
        """Input offset at a code: minus the terminal source that nulls out - ref.

        A code already nulled at this temperature is not simulated again.
        """
        known = self.nulls.get(self.temperature, {})
        if code in known:
            return -known[code]
        self.set_code(code)
        source, _ = self.null(self.guess(code))
        self.nulls.setdefault(self.temperature, {})[code] = source
        return -source

    def sign(self, code):
        """Sign of out - ref at zero input, which is the sign of the offset."""
        return 1 if self.offset(code) >= 0 else -1


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def search(channel):
    untrimmed = channel.offset(MID_CODE)
    result = trim.search(channel.sign, channel.offset, BITS)

    # A dead channel nulls at zero, so the bias is checked at each held temperature.
    channel.set_temperature(COLD)
    channel.set_code(result.code)
    channel.alive("_cold")
    cold = channel.offset(result.code)
    channel.set_temperature(HOT)
    channel.alive("_hot")
    hot = channel.offset(result.code)
    print(f"code = {result.code}")
    print(f"sar_code = {result.sar_code}")
    print(f"sar_residual_uv = {result.sar_residual * 1e6:.3f}")
    if result.neighbour_code is not None:
        print(f"neighbour_code = {result.neighbour_code}")
        print(f"neighbour_residual_uv = {result.neighbour_residual * 1e6:.3f}")
    print(f"untrimmed_uv = {abs(untrimmed) * 1e6:.3f}")
    print(f"trimmed_uv = {abs(result.residual) * 1e6:.3f}")
    print(f"cold_uv = {abs(cold) * 1e6:.3f}")
    print(f"hot_uv = {abs(hot) * 1e6:.3f}")
    return 0


def span(channel):
    # a known 1 mV in series with one pair gate must read as exactly 1 mV
    before = channel.offset(MID_CODE)
    channel.session.command(f"alter {PLANTED} dc = {PLANTED_VOLTS!r}")
    channel.forget()
    after = channel.offset(MID_CODE)
    channel.session.command(f"alter {PLANTED} dc = 0")
    channel.forget()
    print(f"planted_read_uv = {abs(after - before) * 1e6:.3f}")
    print(f"planted_error_uv = {abs(abs(after - before) - PLANTED_VOLTS) * 1e6:.3f}")

    low, high, weights = trim.weights(channel.offset, BITS)
    problems = trim.check_weights(weights)
    for bit, weight in enumerate(weights):
        print(f"weight{bit}_uv = {weight * 1e6:.3f}")
    print(f"span_low_mv = {low * 1e3:.4f}")
    print(f"span_high_mv = {high * 1e3:.4f}")
    # a higher code raises out - ref, so the offset it nulls rises with it
    margin = min(-low, high) - SPAN_MIN
    if not low < 0 < high:
        problems.append(f"codes 0 and 63 null at {low * 1e3:.3f} mV and {high * 1e3:.3f} mV, not either side of zero")
    for problem in problems:
        print(f"trim problem: {problem}", file=sys.stderr)
    print(f"span_margin_uv = {margin * 1e6:.2f}")
    print(f"weight_errors = {len(problems)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m curdrop.offset")
    parser.add_argument("bench", choices=["search", "span"])
    parser.add_argument("--leaves", metavar="DIR", help="schematic netlists of the leaves that $SIGNOFF_NETLIST lacks")
    args = parser.parse_args(argv)
    log_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ngspice.log")
    try:
        with open(log_path, "w") as log:
            channel = Channel(log, planted=args.bench == "span", leaves=args.leaves)
            channel.set_code(MID_CODE)
            channel.alive()
            return search(channel) if args.bench == "search" else span(channel)
    except (SimulationError, trim.NullError, KeyError, OSError) as error:
        print(f"curdrop.offset: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
