import argparse
import bisect
import math
import sys

import klayout.db as db

from latchup import LayoutError, flat, load

# layer numbers from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal2": TOPMETAL2}

# (figure prefix, kit rule, layer, width above, run above, least space) in um, as the specification
# words them; the kit's figures are in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/
# sg13g2_tech_default.json. The kit runs TM2.bR only among its recommended rules and leaves out
# TopMetal2 inside IND; the specification names no such exception, so none is made here
RULES = [
    ("wide_m1", "M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("wide_m2", "M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("wide_m3", "M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("wide_m4", "M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("wide_m5", "M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("wide10_m1", "M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("wide10_m2", "M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("wide10_m3", "M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("wide10_m4", "M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("wide10_m5", "M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("wide_tm2", "TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LISTED_PER_RULE = 10


def units(value_um, dbu, what):
    # a threshold that falls between grid points would move a strict limit by one grid step
    count = value_um / dbu
    if abs(count - round(count)) > 1e-6:
        raise LayoutError(f"{what} of {value_um} um is not a whole number of database units ({dbu} um)")
    return round(count)


def metals(layout, cell):
    regions = {name: flat(layout, cell, number).merged() for name, number in LAYERS.items()}
    if all(region.is_empty() for region in regions.values()):
        names = ", ".join(f"{name} {number[0]}/{number[1]}" for name, number in LAYERS.items())
        raise LayoutError(f"none of {names} under {cell.name}: nothing to measure")
    return regions


def wide_part(metal, width, dbu):
    # the kit's derivation: sized down and up by half the width, so that a line exactly as wide as
    # the threshold vanishes and one a grid step wider stays
    half = units(width / 2, dbu, "half the width threshold")
    return metal.sized(-half).sized(half).merged()


def frame(edge):
    # unit direction with a fixed sign, so that an edge and its reverse share it, and a bucket of a
    # tenth of a degree for looking it up
    length = math.hypot(edge.dx(), edge.dy())
    ux, uy = edge.dx() / length, edge.dy() / length
    if ux < -1e-12 or (ux < 1e-12 and uy < 0):
        ux, uy = -ux, -uy
    return ux, uy, round(math.degrees(math.atan2(uy, ux)) * 10) % 1800


def long_sides(wide, run):
    # only an edge of the wide part longer than run can face a neighbour over a longer run
    return db.Edges([edge for edge in wide.edges().each() if edge.length() > run])


def index_sides(sides):
    # the wide part's sides by direction, each as its line's offset and its span along the line
    lines = {}
    for edge in sides.each():
        ux, uy, bucket = frame(edge)
        offset = edge.p1.x * uy - edge.p1.y * ux
        low, high = sorted(point.x * ux + point.y * uy for point in (edge.p1, edge.p2))
        lines.setdefault(bucket, {}).setdefault((ux, uy), []).append((offset, low, high))
    for directions in lines.values():
        for entries in directions.values():
            entries.sort()
    return lines


def projected_length(ends, onto):
    # length of the segment's shadow on the edge onto, clipped to that edge
    dx, dy = onto.dx(), onto.dy()
    length = math.hypot(dx, dy)
    low, high = sorted(((point.x - onto.p1.x) * dx + (point.y - onto.p1.y) * dy) / length for point in ends)
    return max(0.0, min(high, length) - max(low, 0.0))


def wide_run(pair, lines):
    # longest stretch of one side of the gap that lies on a side of the wide part, projected on the
    # other side of the gap; each side counts on its own, as in the kit's projection_limits. A side
    # of the gap lies on a wide side's line when both its ends are within a grid step of it (the
    # check rounds the ends of a cut edge to the grid)
    run = 0.0
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        _, _, bucket = frame(edge)
        for near in (bucket - 1, bucket, bucket + 1):
            for (ux, uy), entries in lines.get(near % 1800, {}).items():
                offsets = [point.x * uy - point.y * ux for point in (edge.p1, edge.p2)]
                first = bisect.bisect_left(entries, (min(offsets) - 1,))
                for offset, low, high in entries[first:]:
                    if offset >= max(offsets) + 1:
                        break
                    if any(abs(value - offset) >= 1 for value in offsets):
                        continue
                    start, stop = sorted(point.x * ux + point.y * uy for point in (edge.p1, edge.p2))
                    start, stop = max(start, low), min(stop, high)
                    if stop > start:
                        ends = [db.DPoint(t * ux + offset * uy, t * uy - offset * ux) for t in (start, stop)]
                        run = max(run, projected_length(ends, other))
    return run


def gaps(metal, lines, space, run):
    # every gap narrower than space on the merged layer, notches too, with shielding, kept where one
    # side runs along a wide line for more than run; the kit's sep against the wide part lets the
    # wide part's own edges shield the gap between two wide lines, so it is not used
    if metal.is_empty() or not lines:
        return []
    # a gap that runs no further than run as a whole can't run further beside a wide line
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        stretch = wide_run(pair, lines)
        if stretch > run:
            found.append((pair, stretch))
    return found


def least_space(metal, sides, lines, run, limit, found):
    # widen the search until a gap beside a wide line turns up: the first one found is the least,
    # since every narrower gap lies within the same search. A gap, and anything that shields it,
    # lies in the strip swept out from a wide line's side, so only shapes touching the strips take
    # part. No gap within the layer's extent, or no side longer than the run: inf
    if found:
        return min(pair.distance() for pair, _ in found)
    if sides.is_empty():
        return math.inf
    box = metal.bbox()
    reach = math.hypot(box.width(), box.height()) + 1
    space = 2 * limit
    while True:
        near = metal.interacting(sides.extended(0, 0, space, 1, False))
        found = gaps(near, lines, space, run)
        if found:
            return min(pair.distance() for pair, _ in found)
        if space > reach:
            return math.inf
        space *= 2


def measure(regions, dbu):
    results = []
    for prefix, rule, name, width, run_um, limit_um in RULES:
        metal = regions[name]
        wide = wide_part(metal, width, dbu)
        run = units(run_um, dbu, f"{rule} run threshold")
        limit = units(limit_um, dbu, f"{rule} space")
        sides = long_sides(wide, run)
        lines = index_sides(sides)
        found = gaps(metal, lines, limit, run)
        least = least_space(metal, sides, lines, run, limit, found) * dbu
        results.append((prefix, rule, metal.count(), wide.edges().count(), sides.count(), found, least))
    return results


def describe(rule, pair, stretch, dbu):
    box = pair.bbox()
    centre = box.center()
    return (f"{rule}: space {pair.distance() * dbu:.3f} um beside a wide line over {stretch * dbu:.3f} um"
            f" at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="M1.e, M1.f, Mn.e, Mn.f, TM2.bR: the space beside a wide metal line over a long run")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        results = measure(metals(layout, cell), layout.dbu)
    except LayoutError as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2
    # least space: the narrowest gap beside a wide line over a run above the rule's, at any distance;
    # inf when there is none: no wide line, no side of one longer than the run, or nothing facing it
    dbu = layout.dbu
    violations = 0
    for prefix, rule, shapes, wide_edges, sides, found, least in results:
        print(f"{prefix}_shapes = {shapes}")
        print(f"{prefix}_wide_edges = {wide_edges}")
        print(f"{prefix}_long_sides = {sides}")
        print(f"{prefix}_violations = {len(found)}")
        print(f"{prefix}_least_space_um = {least:.3f}")
        for pair, stretch in found[:LISTED_PER_RULE]:
            print(f"wide_spacing: {describe(rule, pair, stretch, dbu)}", file=sys.stderr)
        if len(found) > LISTED_PER_RULE:
            print(f"wide_spacing: {rule}: {len(found) - LISTED_PER_RULE} more", file=sys.stderr)
        violations += len(found)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
