# ----------------------------------------------------------------------------
# netlist.py    Drawn or SPICE top cell in a run's netlist
# ----------------------------------------------------------------------------
"""The channel's netlist comes in two forms. With the leaves alone drawn, the
run's cells are the leaves and the benches add the SPICE top cell of
spice/curdrop.spice. With the channel drawn whole, the run's cells hold one
flat .subckt curdrop, whose inner nets carry their leaf's instance path with
underscores (xchannel_xbias_rtop), as signoff names them.
"""

import re

TOP = "spice/curdrop.spice"

# xdut.xchannel.xbias.rtop in the SPICE hierarchy is xdut.xchannel_xbias_rtop
HIERARCHICAL_PROBE = re.compile(r"(?<![\w.])(xdut\.)((?:x[\w\[\]]*\.)+)", re.IGNORECASE)


def is_flat(lines):
    """Whether the netlist defines curdrop, and with no channel instance inside it."""
    inside = found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "curdrop"
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and words[-1].lower() == "channel":
            return False
    return found


def flat_probes(text):
    """A deck's probes under xdut, renamed for the flat curdrop."""
    return HIERARCHICAL_PROBE.sub(lambda match: match[1] + match[2].replace(".", "_"), text)
