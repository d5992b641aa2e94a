# ----------------------------------------------------------------------------
# rules.py    Latch-up and wide-metal spacing figures from a GDS
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Kit layers and rule values
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LUB_LIMIT = 20.0

# name, layer, space limit, wider than, run above (um)
WIDE_RULES = [
    ("metal1_wide_space_um",    (8, 0),   0.22, 0.3,  1.0),
    ("metal1_wide10_space_um",  (8, 0),   0.6,  10.0, 10.0),
    ("metal2_wide_space_um",    (10, 0),  0.24, 0.39, 1.0),
    ("metal2_wide10_space_um",  (10, 0),  0.6,  10.0, 10.0),
    ("metal3_wide_space_um",    (30, 0),  0.24, 0.39, 1.0),
    ("metal3_wide10_space_um",  (30, 0),  0.6,  10.0, 10.0),
    ("metal4_wide_space_um",    (50, 0),  0.24, 0.39, 1.0),
    ("metal4_wide10_space_um",  (50, 0),  0.6,  10.0, 10.0),
    ("metal5_wide_space_um",    (67, 0),  0.24, 0.39, 1.0),
    ("metal5_wide10_space_um",  (67, 0),  0.6,  10.0, 10.0),
    ("topmetal2_wide_space_um", (134, 0), 5.0,  5.0,  50.0),
]

# search reach beside a wide line, and sides of the LU.b disk
SEARCH_UM     = 20.0
CIRCLE_POINTS = 64


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


def report(name, value, limit, margin):
    print(f"{name:<24} = {value:<8.3f} limit {limit:<6g} margin {margin:.3f}")


def report_none(name, reason):
    print(f"{name:<24} = none ({reason})")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def disk(radius):
    # Vertices lie on the circle, so the polygon falls short of it by at most
    # 1 - cos(pi / 64) = 0.12 %, and the distance found is that much high.
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def farthest_distance(nplus, ties):
    """Largest distance from any point of nplus to the nearest tie, in dbu.

    Bisection to 1 dbu on the smallest disk whose sum with the ties covers
    every N+ area.
    """
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def smallest_space(metal, wide, run, search):
    """Smallest space in dbu between a wide part and a metal edge facing it
    over a parallel run of at least run dbu, exact on the grid.

    Spaces beyond search dbu are not seen, and None means none was found.
    """
    pairs = metal.separation_check(wide, search, metrics=db.Region.Euclidian,
                                   min_projection=run, shielded=False)
    return min((pair.distance() for pair in pairs), default=None)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the top cell)")
    args = parser.parse_args()

    # layout and cell
    if not os.path.isfile(args.gds):
        fail(f"no such file: {args.gds}")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except Exception as error:
        fail(f"cannot read {args.gds}: {error}")
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            fail(f"no cell {args.cell} in {args.gds}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            fail(f"{args.gds} has top cells {names}, pick one with --cell")
        cell = tops[0]
    dbu = layout.dbu
    violated = False

    # LU.b on the kit's derived layers. N+ is Activ outside pSD and nSD
    # block, a tie is Activ under pSD, and both lie outside NWell and PWell
    # block. The kit deck flags an N+ shape only when no part of it comes
    # within 20 um of a tie, but the rule text covers every portion of N+
    # Activ, so the farthest point is measured here instead. The 1 nm cut
    # that the kit makes at the DigiSub edge moves no distance and is left out.
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        fail(f"no Activ {ACTIV[0]}/{ACTIV[1]} in cell {cell.name}")
    psd = region(layout, cell, PSD)
    outside_wells = (activ - region(layout, cell, NWELL)
                     - region(layout, cell, PWELL_BLOCK))
    ties = outside_wells & psd
    nplus = outside_wells - psd - region(layout, cell, NSD_BLOCK)
    if ties.is_empty():
        fail(f"no substrate tie (Activ and pSD outside NWell) in cell {cell.name}")
    if nplus.is_empty():
        report_none("lub_max_distance_um", "no N+ Activ outside an n-well")
    else:
        farthest = farthest_distance(nplus, ties)
        report("lub_max_distance_um", farthest * dbu, LUB_LIMIT,
               LUB_LIMIT - farthest * dbu)
        violated |= farthest > round(LUB_LIMIT / dbu)

    # Wide-line spacing as in the kit deck (M1.e/f, Mn.e/f, TM2.bR): metal
    # edges against the part of the metal that survives an opening by half
    # the width limit, over a projected run above the run limit. The deck
    # runs this shielded, and a wide line's own edges then hide a wide
    # neighbour, so shielding is off here to catch wide-to-wide spaces too.
    for name, layer, limit, width, run in WIDE_RULES:
        metal = region(layout, cell, layer)
        half = round(width / 2 / dbu)
        body = metal

        # inductors are left out of the wide TopMetal2, as in the kit deck
        if layer == (134, 0):
            body = metal - region(layout, cell, IND)

        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            report_none(name, f"no line wider than {width:g} um")
            continue
        space = smallest_space(metal, wide, round(run / dbu) + 1,
                               round(SEARCH_UM / dbu))
        if space is None:
            report_none(name, f"no run above {run:g} um within "
                              f"{SEARCH_UM:g} um of a wide line")
            continue
        report(name, space * dbu, limit, space * dbu - limit)
        violated |= space < round(limit / dbu)

    sys.exit(1 if violated else 0)


if __name__ == "__main__":
    main()
