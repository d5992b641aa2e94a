# ----------------------------------------------------------------------------
# offset.py    Offset trim bench and trim DAC span bench
# ----------------------------------------------------------------------------
"""Command benches run by signoff, one corner and sample a run.

    python -m curdrop.offset search     trim at 27 C, code held at -40 C and 85 C
    python -m curdrop.offset span       trim DAC span and bit weights, no mismatch

The circuit comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the top
cell in spice/curdrop.spice. Where $SIGNOFF_NETLIST defines the top cell
curdrop itself, as a flat extraction of the drawn channel, spice/curdrop.spice
is left out and inner nets take their flattened names (xchannel_xbias_rtop).
Offsets are input-referred: minus the DC value of the thermopile terminal
source that returns out to ref.

With --leaves DIR, each DIR/*.spice whose subcircuit the netlist lacks is
added, so that a configuration listing one drawn leaf runs the other leaves
as their schematics.

The terminal source is a plain DC source, and the null is found from Python
by DC sweeps of it, so each point is the open channel with a fixed input, as
in the deck benches. (A servo source driven from out - ref put a loop gain
of 10400 round the whole channel; on the extracted stage 1 its operating
points failed and its transient fallback rang.) A sweep costs one operating
point, started with gmin stepping as every operating point here is, and its
other points continue from their neighbours in a few Newton steps each; a
lone operating point costs the whole gmin ladder again (about 1900 Newton
steps on the extracted channel at ss, -40 C), which is why the nulls sweep.
"""

import argparse
import glob
import math
import os
import sys
from dataclasses import dataclass

from curdrop import trim
from curdrop.ngspice import Session, SimulationError

BITS = 6
MID_CODE = 32
NOMINAL_GAIN = 1040.0
NULL_TOLERANCE = 10e-6
NULL_HALF_WINDOW = 0.5e-3
NULL_POINTS = 101
NULL_SWEEPS = 8
LINEAR_SWING = 1.0
NOMINAL_LSB = 140e-6
ROOM, COLD, HOT = 27.0, -40.0, 85.0
SPAN_MIN = 3e-3
DEAD_BIAS_UA = 1.0
BIAS_RESISTOR = 27e3
DEAD_REF_MV = 100.0

# The null is read between two points of a sweep 10 uV apart at the input,
# and the sweep's curvature bounds the error of that reading to
# NULL_TOLERANCE at out, 0.01 uV at the input.
FIXTURE = """
vdd   vdd 0 dc {vdd}
xdut  vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 trim5 0 curdrop
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p
""" + "".join(f"vtrim{bit} trim{bit} 0 dc 0\n" for bit in range(BITS))


# ----------------------------------------------------------------------------
# Null
# ----------------------------------------------------------------------------

def interpolate_null(xs, errors, index):
    """Zero of out - ref between points index and index + 1 of a sweep.

    Linear interpolation, whose error at out is at most (x1 - x0)^2 / 8
    times the second derivative. That derivative is taken from the divided
    difference of each three neighbouring points that hold the bracket and
    lie in the linear range, the larger where there are two; with none the
    bound is infinite. Returns (x, bound, slope).
    """
    x0, x1, e0, e1 = xs[index], xs[index + 1], errors[index], errors[index + 1]
    slope = (e1 - e0) / (x1 - x0)
    x = x0 if e0 == 0 else x0 - e0 / slope
    curvatures = []
    for first in (index - 1, index):
        points = range(first, first + 3)
        if first < 0 or first + 2 >= len(xs) or any(abs(errors[k]) >= LINEAR_SWING for k in points):
            continue
        a, b, c = points
        left = (errors[b] - errors[a]) / (xs[b] - xs[a])
        right = (errors[c] - errors[b]) / (xs[c] - xs[b])
        curvatures.append(abs(2 * (right - left) / (xs[c] - xs[a])))
    bound = max(curvatures) * (x1 - x0) ** 2 / 8 if curvatures else math.inf
    return x, bound, slope


def bracket(errors):
    """First index whose point and the next hold out - ref on both sides of zero, in the linear range, or None."""
    for index in range(len(errors) - 1):
        e0, e1 = errors[index], errors[index + 1]
        if abs(e0) < LINEAR_SWING and abs(e1) < LINEAR_SWING and (e0 <= 0 <= e1 or e1 <= 0 <= e0) and e0 != e1:
            return index
    return None


def sweep_null(sweep, guess, slope=NOMINAL_GAIN, tolerance=NULL_TOLERANCE, half=NULL_HALF_WINDOW,
               points=NULL_POINTS, sweeps=NULL_SWEEPS):
    """Terminal source x where out - ref crosses zero, from sweeps of the source.

    sweep(start, stop, points) returns the swept sources and out - ref at
    each. The first sweep spans guess plus or minus half. A sweep that holds
    the crossing gives it by interpolation; where the bound on that reading
    exceeds tolerance, the next sweep spans a tenth of the width about it. A
    sweep that misses the crossing moves to where the slope from its linear
    points (or, with fewer than two or a slope under a tenth of the nominal
    one, the given slope) puts it, or where its near end starts there when
    every point is railed. Returns (x, bound, slope); raises
    NullError on a falling crossing, a sweep that cannot move, or after
    sweeps sweeps.
    """
    center = guess
    for _ in range(sweeps):
        xs, errors = sweep(center - half, center + half, points)
        if len(xs) != len(errors) or len(xs) < 2:
            raise trim.NullError(f"a sweep gave {len(xs)} sources and {len(errors)} readings")
        index = bracket(errors)
        if index is not None:
            x, bound, local = interpolate_null(xs, errors, index)
            if local < 0:
                raise trim.NullError(f"out - ref falls through zero at {x * 1e6:.4g} uV, slope {local:.4g}")
            if local >= NOMINAL_GAIN / 10:
                slope = local
            if bound <= tolerance:
                return x, bound, slope
            center, half = x, half / 10
            continue
        linear = [(x, e) for x, e in zip(xs, errors) if abs(e) < LINEAR_SWING]
        if len(linear) >= 2:
            local = (linear[-1][1] - linear[0][1]) / (linear[-1][0] - linear[0][0])
            if local >= NOMINAL_GAIN / 10:
                slope = local
        x_near, e_near = min(zip(xs, errors), key=lambda point: abs(point[1]))
        moved = x_near - e_near / slope
        if abs(e_near) >= LINEAR_SWING:
            # a railed reading understates the distance, so the next sweep starts there
            moved += math.copysign(half, moved - x_near)
        if moved == center:
            raise trim.NullError(f"out - ref {e_near * 1e3:.4g} mV at {x_near * 1e6:.4g} uV, and the sweep cannot move")
        center = moved
    raise trim.NullError(f"no crossing of out - ref within {tolerance * 1e6:.3g} uV after {sweeps} sweeps, last about {center * 1e6:.4g} uV")


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

PLANTED_VOLTS = (1e-3, -1e-3)
PORTS = ["vdd", "vss", "inp", "ref", "out", *(f"trim{bit}" for bit in range(BITS)), "pd"]


@dataclass(frozen=True)
class Form:
    """Where the nets that the benches reach sit in one form of the netlist."""

    cell: str
    inn: str
    planted: str
    rtop: str


HIERARCHICAL = Form("stage1", "inn", "v.xdut.xchannel.xstage1.vplanted", "xdut.xchannel.xbias.rtop")
FLAT = Form("curdrop", "xchannel_xstage1_inn", "v.xdut.vplanted", "xdut.xchannel_xbias_rtop")


def netlist_form(lines):
    """FLAT where lines define the top cell curdrop with its ports, else HIERARCHICAL."""
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "curdrop"]:
            if words[2:] != PORTS:
                raise SimulationError(f"top cell curdrop has ports {' '.join(words[2:])}, not {' '.join(PORTS)}")
            return FLAT
    return HIERARCHICAL


def plant_source(lines, form=HIERARCHICAL):
    """Netlist copy with a DC source in series with the stage-1 pair gates on inn.

    The gates are found by net, not by name, because an extracted stage 1
    renumbers its devices and may split the pair into units. A source of V
    holds those gates V below inn, which is an input offset of +V.
    """
    planted, inside, moved = [], False, 0
    for line in lines:
        words = line.split()
        lowered = line.lower().split()
        if lowered[:2] == [".subckt", form.cell]:
            inside = True
        elif lowered[:1] == [".ends"]:
            if inside and moved:
                planted.append(f"vplanted {form.inn} {form.inn}_planted dc 0")
            inside = False
        if inside and len(words) > 5 and lowered[0][:1] == "x" and "sg13_hv_pmos" in lowered and lowered[2] == form.inn:
            planted.append(" ".join([words[0], words[1], f"{form.inn}_planted", *words[3:]]))
            moved += 1
            continue
        planted.append(line)
    if not moved:
        raise SimulationError(f"no stage-1 pair gate on {form.inn} in {form.cell} to plant the test source at")
    return planted


def planted_error(readings):
    """Worst error of signed readings of planted offsets, readings {planted: read} in volts."""
    if not readings:
        raise SimulationError("no planted offset read")
    errors = [abs(read - planted) for planted, read in readings.items()]
    if not all(math.isfinite(error) for error in errors):
        raise SimulationError(f"planted offsets read {readings}")
    return max(errors)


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


def deck(header, netlist, vdd, planted=False, leaves=None, top="spice/curdrop.spice"):
    """Deck lines of the channel in its fixture, and the form of netlist.

    A netlist with its own flat top cell takes neither the leaves nor top.
    """
    form = netlist_form(netlist)
    lines = header + netlist
    if leaves and form is HIERARCHICAL:
        lines = add_leaves(lines, leaves)
    if planted:
        lines = plant_source(lines, form)
    if form is HIERARCHICAL:
        with open(top) as handle:
            lines += handle.read().splitlines()
    lines += FIXTURE.replace("{vdd}", repr(vdd)).splitlines()
    lines.append(".end")
    return lines, form


class Channel:
    """The channel in one ngspice session, with its trim pins and source."""

    def __init__(self, log, planted=False, leaves=None):
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read().splitlines()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read().splitlines()
        lines, self.form = deck(header, netlist, vdd, planted, leaves)
        self.vdd = vdd
        self.session = Session(lines, log)
        self.code = None
        self.source = 0.0
        self.slope = NOMINAL_GAIN
        self.nulls = {}
        self.swept = {}
        self.at_null = {}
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

    def sweep_errors(self, start, stop, points):
        """Terminal sources of a DC sweep from start to stop, and out - ref at each.

        The nets that the bench reads are kept for the reading at the null.
        """
        self.session.sweep("vterm", start, stop, (stop - start) / (points - 1))
        sources = self.session.vector("v-sweep")
        self.swept = {name: self.session.vector(name) for name in ("out", "ref", self.form.rtop)}
        errors = [out - ref for out, ref in zip(self.swept["out"], self.swept["ref"])]
        self.swept["sources"] = sources
        self.session.note(f"vterm {start!r} V to {stop!r} V, {len(sources)} points: out - ref {errors[0]!r} V to {errors[-1]!r} V")
        return sources, errors

    def reading(self, source, name):
        """Net name at source, interpolated in the last sweep."""
        if "sources" not in self.swept:
            raise SimulationError("no sweep to read")
        sources, values = self.swept["sources"], self.swept[name]
        for index in range(len(sources) - 1):
            x0, x1 = sources[index], sources[index + 1]
            if x0 <= source <= x1:
                return values[index] + (values[index + 1] - values[index]) * (source - x0) / (x1 - x0)
        raise SimulationError(f"{source!r} V lies outside the last sweep")

    def null(self, guess=None):
        """Terminal source that holds out at ref, and the bound on that reading.

        The search starts from guess, or else from the last source. The
        nets read at the null are kept in at_null, and the null in nulls.
        """
        start = self.source if guess is None else guess
        source, bound, self.slope = sweep_null(self.sweep_errors, start, self.slope)
        self.source = source
        self.at_null = {name: self.reading(source, name) for name in ("ref", self.form.rtop)}
        self.nulls.setdefault(self.temperature, {})[self.code] = source
        self.session.note(f"null at vterm {source!r} V, reading within {bound!r} V at out")
        return source, bound

    def alive(self, label=""):
        """Bias current in uA and ref - vdd/2 in mV at the null, printed; a dead channel raises."""
        self.null(self.guess(self.code))
        ibias_ua = self.at_null[self.form.rtop] / BIAS_RESISTOR * 1e6
        ref_offset_mv = (self.at_null["ref"] - self.vdd / 2) * 1e3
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

    def plant(self, volts):
        """Set the planted source, an input offset of volts."""
        self.session.command(f"alter {self.form.planted} dc = {volts!r}")
        self.forget()

    def held_error(self, code, source):
        """out - ref at code with the terminal source held at source."""
        self.set_code(code)
        return self.error_at(source)

    def offset(self, code):
        """Input offset at a code: minus the terminal source that nulls out - ref.

        A code already nulled at this temperature is not simulated again.
        """
        known = self.nulls.get(self.temperature, {})
        if code in known:
            return -known[code]
        self.set_code(code)
        source, _ = self.null(self.guess(code))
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


def read_planted(channel, volts=PLANTED_VOLTS, code=MID_CODE):
    """Signed change of the offset at code for each planted source, {planted: read}.

    The source is set back to zero afterwards.
    """
    before = channel.offset(code)
    readings = {}
    for planted in volts:
        channel.plant(planted)
        readings[planted] = channel.offset(code) - before
    channel.plant(0.0)
    return readings


def code_steps(channel, code=MID_CODE):
    """out - ref one code below and one above code, the input held at its null."""
    source = -channel.offset(code)
    return channel.held_error(code - 1, source), channel.held_error(code + 1, source)


def span(channel):
    # a higher code raises out - ref, read at a held input
    problems = []
    below, above = code_steps(channel)
    print(f"step_below_mv = {below * 1e3:.3f}")
    print(f"step_above_mv = {above * 1e3:.3f}")
    if not below < 0 < above:
        problems.append(f"out - ref at codes {MID_CODE - 1} and {MID_CODE + 1} is {below * 1e3:.3f} mV and {above * 1e3:.3f} mV about the null of {MID_CODE}, not rising")

    # known offsets of both signs in series with the inn pair gates
    readings = read_planted(channel)
    for planted, read in readings.items():
        side = "plus" if planted > 0 else "minus"
        print(f"planted_{side}_read_uv = {read * 1e6:.3f}")
    print(f"planted_error_uv = {planted_error(readings) * 1e6:.3f}")

    low, high, weights = trim.weights(channel.offset, BITS)
    problems += trim.check_weights(weights)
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

    offsets = {code: channel.offset(code) for code in trim.carry_codes(BITS)}
    steps, worst = trim.carry_steps(offsets, BITS)
    print(f"lsb_uv = {(high - low) / ((1 << BITS) - 1) * 1e6:.3f}")
    for upper, step in steps.items():
        print(f"carry_step_{upper}_lsb = {step:.3f}")
    print(f"carry_step_worst_lsb = {worst:.3f}")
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
    except (SimulationError, trim.NullError, KeyError, OSError, ValueError) as error:
        print(f"curdrop.offset: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
