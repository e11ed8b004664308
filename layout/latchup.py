import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LIMIT_UM = 20.0
CORNER_ERROR_UM = 0.05
BRACKET_UM = 0.1


class LayoutError(Exception):
    pass


def load(name, top_name):
    path = Path(name)
    if not path.is_file():
        raise LayoutError(f"{name}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{name}: not a readable layout: {error}") from None
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{name}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{name}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{name}: several top cells ({names}); name one with --top")
    return layout, tops[0]


def flat(layout, cell, number):
    return db.Region(cell.begin_shapes_rec(layout.layer(*number)))


def nplus_and_ties(layout, cell):
    # derivation of nact_fet and ptap in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc;
    # like the deck, N+ keeps the gate channels under GatPoly
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"no Activ {ACTIV[0]}/{ACTIV[1]} under {cell.name}: nothing to measure")
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)
    one_nanometre = max(1, round(0.001 / layout.dbu))
    digisub_gap = digisub - digisub.sized(-one_nanometre)
    outside_pwell = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK) + digisub_gap
    nplus = activ - (psd + flat(layout, cell, NSD_BLOCK)) - outside_pwell
    ties = (activ & psd) - outside_pwell
    return nplus.merged(), ties.merged()


def disk(radius_um, dbu):
    # inscribed polygon: it never reaches past the radius, and falls short of it by at most
    # CORNER_ERROR_UM between vertices; a multiple of four sides keeps axis directions exact
    ratio = min(1.0, CORNER_ERROR_UM / radius_um)
    sides = max(8, 4 * math.ceil(math.pi / math.acos(1 - ratio) / 4))
    radius = radius_um / dbu
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                 round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])


def uncovered(nplus, ties, radius_um, dbu):
    # every part, not the whole region: the kit's drc/rule_decks/feol/7_2_latchup.drc passes an N+
    # region that touches any grown tie, however far its other end reaches
    if ties.is_empty():
        return nplus.dup()
    return (nplus - ties.minkowski_sum(disk(radius_um, dbu))).merged()


def worst_distance(nplus, ties, dbu, clean):
    # bisect the growth radius until the bracket is under BRACKET_UM and report its upper end: every
    # N+ point lies within it, and some point lies beyond the lower end less the corner error, so the
    # figure is never below the true distance and at most 0.15 um above it
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    if clean:
        low, high = 0.0, LIMIT_UM
    else:
        box = nplus.bbox() + ties.bbox()
        low, high = LIMIT_UM, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > BRACKET_UM:
        middle = (low + high) / 2
        if uncovered(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b: every part of N+ outside an n-well lies within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        nplus, ties = nplus_and_ties(layout, cell)
    except LayoutError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    bare = uncovered(nplus, ties, LIMIT_UM, dbu)
    worst = worst_distance(nplus, ties, dbu, bare.is_empty())
    print(f"lub_nplus_regions = {nplus.count()}")
    print(f"lub_tie_regions = {ties.count()}")
    print(f"lub_uncovered_regions = {bare.count()}")
    print(f"lub_uncovered_area_um2 = {bare.area() * dbu * dbu:.3f}")
    print(f"lub_worst_distance_um = {worst:.3f}")
    return 1 if not bare.is_empty() else 0


if __name__ == "__main__":
    sys.exit(main())
