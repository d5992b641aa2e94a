# ----------------------------------------------------------------------------
# drift.py    Signed held-code drift bench for the mismatch page
# ----------------------------------------------------------------------------
"""Command bench run by signoff, one mismatch sample a run.

    python -m curdrop.drift

Trims at 27 C like `curdrop.offset search` and prints signed offsets, so
the drift of each sample (held-code offset less its 27 C residual) can be
split between devices. The same offsets at mid-code give the drift without
the trim DAC.
"""

import os
import sys

from curdrop import trim
from curdrop.ngspice import SimulationError
from curdrop.offset import BITS, COLD, HOT, MID_CODE, Channel


def drift(channel):
    middle_room = channel.offset(MID_CODE)
    result = trim.search(channel.sign, channel.offset, BITS)
    print(f"code = {result.code}")
    print(f"residual_uv = {result.residual * 1e6:.3f}")
    print(f"mid_room_uv = {middle_room * 1e6:.3f}")

    for label, celsius in (("cold", COLD), ("hot", HOT)):
        channel.set_temperature(celsius)
        channel.set_code(result.code)
        channel.alive(f"_{label}")
        held = channel.offset(result.code)
        middle = channel.offset(MID_CODE)
        print(f"held_{label}_uv = {held * 1e6:.3f}")
        print(f"drift_{label}_uv = {(held - result.residual) * 1e6:.3f}")
        print(f"mid_drift_{label}_uv = {(middle - middle_room) * 1e6:.3f}")
    return 0


def main():
    log_path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ngspice.log")
    try:
        with open(log_path, "w") as log:
            channel = Channel(log)
            channel.set_code(MID_CODE)
            channel.alive()
            return drift(channel)
    except (SimulationError, trim.NullError, KeyError, OSError) as error:
        print(f"curdrop.drift: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
