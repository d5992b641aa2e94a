# ----------------------------------------------------------------------------
# offset.py    Offset trim bench and trim DAC span bench
# ----------------------------------------------------------------------------
"""Command benches run by signoff, one corner and sample a run.

    python -m curdrop.offset search     trim at 27 C, code held at -40 C and 85 C
    python -m curdrop.offset span       trim DAC span and bit weights, no mismatch

The circuit comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST with the top
cell in spice/curdrop.spice. Offsets are input-referred: minus the DC value
of the thermopile terminal source that returns out to ref.
"""

import argparse
import os
import sys

from curdrop import trim
from curdrop.ngspice import Session, SimulationError

BITS = 6
MID_CODE = 32
SERVO_GAIN = 10.0
ROOM, COLD, HOT = 27.0, -40.0, 85.0
SPAN_MIN = 3e-3
DEAD_BIAS_UA = 1.0
BIAS_RESISTOR = 27e3
DEAD_REF_MV = 100.0

# The terminal source is a DC servo on out - ref, so each operating point
# is the null itself and out never rails. With a loop gain of 10 x 1024 the
# null is exact to 0.01 %.
FIXTURE = """
vdd   vdd 0 dc {vdd}
xdut  vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 trim5 curdrop
eterm tp  ref ref out {servo}
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p
""" + "".join(f"vtrim{bit} trim{bit} 0 dc 0\n" for bit in range(BITS))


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


class Channel:
    """The channel in one ngspice session, with its trim pins and source."""

    def __init__(self, log, planted=False):
        vdd = float(os.environ["SIGNOFF_VDD"])
        lines = []
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            with open(os.environ[variable]) as handle:
                lines += handle.read().splitlines()
        if planted:
            lines = plant_source(lines)
        with open("spice/curdrop.spice") as handle:
            lines += handle.read().splitlines()
        lines += FIXTURE.replace("{vdd}", repr(vdd)).replace("{servo}", repr(SERVO_GAIN)).splitlines()
        lines.append(".end")
        self.vdd = vdd
        self.session = Session(lines, log)
        self.code = None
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

    def null(self):
        """Operating point; the terminal source that holds out at ref, and out - ref."""
        self.session.op()
        ref = self.session.value("ref")
        return self.session.value("tp") - ref, self.session.value("out") - ref

    def alive(self, label=""):
        """Bias current in uA and ref - vdd/2 in mV, printed; a dead channel raises."""
        self.null()
        ibias_ua = self.session.value("xdut.xchannel.xbias.rtop") / BIAS_RESISTOR * 1e6
        ref_offset_mv = (self.session.value("ref") - self.vdd / 2) * 1e3
        print(f"ibias{label}_ua = {ibias_ua:.4g}")
        print(f"ref_offset{label}_mv = {ref_offset_mv:.4g}")
        if ibias_ua < DEAD_BIAS_UA or abs(ref_offset_mv) > DEAD_REF_MV:
            raise SimulationError(f"bias or reference is dead: {ibias_ua:.3g} uA, ref {ref_offset_mv:.3g} mV from mid-supply")

    def offset(self, code):
        """Input offset at a code: minus the terminal source that nulls out - ref."""
        self.set_code(code)
        source, error = self.null()
        if abs(error) > 1e-3:
            raise SimulationError(f"servo left out {error * 1e3:.3g} mV from ref at code {code}")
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
    after = channel.offset(MID_CODE)
    channel.session.command(f"alter {PLANTED} dc = 0")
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
    args = parser.parse_args(argv)
    log_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ngspice.log")
    try:
        with open(log_path, "w") as log:
            channel = Channel(log, planted=args.bench == "span")
            channel.set_code(MID_CODE)
            channel.alive()
            return search(channel) if args.bench == "search" else span(channel)
    except (SimulationError, trim.NullError, KeyError, OSError) as error:
        print(f"curdrop.offset: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
