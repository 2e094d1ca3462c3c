#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of an SG13G2 layout, checked on the flattened top cell."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# SG13G2 Layout Rules, section 7.2.2
TIE_REACH = 20.0
DISK_SIDES = 128

# rule, layer, width, space, parallel run (um), from the SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25
SPACING_RULES = [("M1.e", "Metal1", 0.3, 0.22, 1.0), ("M1.f", "Metal1", 10.0, 0.6, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 0.24, 1.0),
                      (f"M{number}.f", f"Metal{number}", 10.0, 0.6, 10.0)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class Fail(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise Fail(f"missing layout {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise Fail(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Fail(f"{path} cannot be read: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Fail(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Fail(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


# LU.b

def disk(radius):
    # Vertices are truncated toward the centre so the polygon stays inside the circle. A point it
    # reaches is then never farther than radius, and it falls short by at most 8 nm at 20 um.
    angles = (2 * math.pi * k / DISK_SIDES for k in range(DISK_SIDES))
    return db.Polygon([db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))) for angle in angles])


def unreached(area, ties, radius):
    # The disk is swept along each tie edge rather than summed with whole ties, which is the same
    # area and far faster on guard rings with holes.
    shape = disk(radius)
    reach = ties + db.Region([shape.minkowski_sum(edge, False) for edge in ties.edges().each()])
    return area - reach


def farthest(area, ties, low=0, high=None):
    """Distance from the ties to the farthest point of area, rounded up to the next dbu."""
    if high is None:
        box = (area + ties).bbox()
        high = 2 * math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if unreached(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(activ, psd, nwell, dbu):
    n_plus = (activ - psd - nwell).merged()
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return [], "no N+ area outside NWell"

    def place(area):
        box = area.bbox().to_dtype(dbu)
        return f"N+ area ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) um"

    if ties.is_empty():
        return [f"{place(area)}: no substrate tie" for area in n_plus.each()], "no substrate tie"

    reach = round(TIE_REACH / dbu)
    missed = unreached(n_plus, ties, reach)
    if missed.is_empty():
        return [], f"farthest N+ point {farthest(n_plus, ties, 0, reach) * dbu:.2f} um from a tie"

    violations, worst = [], 0
    for area in n_plus.overlapping(missed).each():
        distance = farthest(db.Region(area), ties, reach)
        worst = max(worst, distance)
        violations.append(f"{place(area)}: farthest point {distance * dbu:.2f} um from a tie")
    return violations, f"farthest N+ point {worst * dbu:.2f} um from a tie"


# Wide-metal spacing

def closer(pairs, limit):
    return db.EdgePairs([pair for pair in pairs.each() if pair.distance() < limit])


def long_runs(pairs, run):
    """Groups of facing edges whose merged run on either side is longer than run."""
    found = []
    for area in pairs.polygons(1).merged().each():
        local = pairs.interacting(db.Region(area))
        # Pieces along one line are joined before the run is measured, so a neighbour with a jog
        # still counts with its whole length.
        length = max(math.hypot(edge.dx(), edge.dy()) for edge in local.edges().merged().each())
        if length > run:
            found.append((area.bbox().center(), min(pair.distance() for pair in local.each()), length))
    return found


def least_space(pairs, run):
    # Runs only grow as the limit is raised, so we bisect over the distances found.
    distances = sorted({pair.distance() for pair in pairs.each()})
    low, high = 0, len(distances)
    while low < high:
        middle = (low + high) // 2
        if long_runs(closer(pairs, distances[middle] + 1), run):
            high = middle
        else:
            low = middle + 1
    return distances[low] if low < len(distances) else None


def check_spacing(metal, layer_name, width, space, run, dbu):
    width, space, run = (round(value / dbu) for value in (width, space, run))
    window = 2 * space

    # Halving rounds down, so an odd width in dbu also counts lines of exactly that width as wide.
    # The square-cornered opening is exact on Manhattan metal. An oblique shape with any wide part
    # counts as wide as a whole, which can only add checks.
    half = width // 2
    wide = metal.sized(-half).sized(half)
    wide = (wide + metal.non_rectilinear().interacting(wide)).merged()
    if wide.is_empty():
        return [], f"no {layer_name} wider than {width * dbu:g} um"

    # Shielding is off because the wide part overlaps its own metal, and a shielded check then
    # drops real spaces (the notch of a U, for one).
    pairs = wide.separation_check(metal, window, metrics=db.Region.Projection, shielded=False)

    violations = [f"at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um: space {distance * dbu:.3f} um "
                  f"over a {length * dbu:.3f} um run"
                  for center, distance, length in long_runs(closer(pairs, space), run)]
    least = least_space(pairs, run)
    if least is None:
        return violations, f"no run above {run * dbu:g} um within {window * dbu:g} um of a wide part"
    return violations, f"least space {least * dbu:.3f} um over a run above {run * dbu:g} um"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="top cell, needed when the file has several")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        dbu = layout.dbu
        activ = flat(layout, top, ACTIV)
        if activ.is_empty():
            raise Fail(f"no Activ in {top.name}, nothing to check")
        results = [("LU.b", *check_latchup(activ, flat(layout, top, PSD), flat(layout, top, NWELL), dbu))]
        for rule, layer_name, width, space, run in SPACING_RULES:
            metal = flat(layout, top, METALS[layer_name])
            results.append((rule, *check_spacing(metal, layer_name, width, space, run, dbu)))
    except Fail as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    # one line per rule, then its violations
    for rule, violations, summary in results:
        count = len(violations)
        print(f"{rule.lower().replace('.', '_')}: {count} violation{'' if count == 1 else 's'}, {summary}")
        for violation in violations:
            print(f"  {rule} {violation}")
    return 1 if any(violations for _, violations, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
