"""Measure LU.b and the wide-metal spacing rules of SG13G2 on a drawn GDS."""

import argparse
import math
import sys

import klayout.db as db

# rule values (um)
LATCHUP_REACH = 20.0
METAL1_WIDE = (0.30, 1.0, 0.22)  # wider than, parallel run above, min space
METALN_WIDE = (0.39, 1.0, 0.24)
METAL_VERY_WIDE = (10.0, 10.0, 0.60)
TOPMETAL2_WIDE = (5.0, 50.0, 5.0)

# drawing layers, as in the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

METAL_RULES = [
    ("M1.e", "Metal1", METAL1_WIDE),
    ("M1.f", "Metal1", METAL_VERY_WIDE),
    *[(f"M{n}.{tier}", f"Metal{n}", values)
      for n in range(2, 6) for tier, values in (("e", METALN_WIDE), ("f", METAL_VERY_WIDE))],
    ("TM2.bR", "TopMetal2", TOPMETAL2_WIDE),
]

# The smallest space is reported up to this multiple of the rule, so a compliant
# layout still shows its margin.
SPACE_REACH = 2.0

# Points per full circle of a grown tie. 512 keeps the chord error near 1 nm at 20 um.
CIRCLE_POINTS = 512
SEARCH_STEPS = 48

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load(path, cell_name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror or error}")
    if head != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout, top, regions


def um(value, dbu):
    return f"{value * dbu:.3f}"


def counted(number):
    return f"{number} violation" + ("" if number == 1 else "s")


def place(box, dbu):
    center = box.center()
    return f"({um(center.x, dbu)}, {um(center.y, dbu)}) um"


# LU.b

def uncovered(nplus, ties, distance):
    # Each convex piece of a nearby tie is sized with sharp corners and then
    # rounded by the same radius, which gives its Minkowski sum with a disk far
    # faster than Region.minkowski_sum does.
    near = ties.interacting(nplus.sized(distance, 5))
    grown = db.Region()
    for piece in near.decompose_convex_to_region().each():
        grown.insert(piece.sized(distance, 5).round_corners(0, distance, CIRCLE_POINTS))
    return nplus - grown


def check_latchup(regions, dbu):
    activ, psd, nwell = regions["Activ"], regions["pSD"], regions["NWell"]
    missing = [name for name in ("Activ", "pSD") if regions[name].is_empty()]
    if missing:
        raise RuleError(f"LU.b needs Activ and pSD, and the cell has no {' or '.join(missing)}")

    # kit derivations: nSD = NOT (pSD OR nSD.block) OR nSD drawing
    nsd = (activ - psd - regions["nSD.block"]) + (activ & regions["nSD"])
    nplus = nsd.merged() - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        print("LU.b: no N+ area outside n-well")
        return 0

    limit = round(LATCHUP_REACH / dbu)
    if ties.is_empty():
        print(f"LU.b: no substrate tie outside n-well, limit {LATCHUP_REACH:.3f} um, "
              f"{counted(nplus.count())}")
        for area in nplus.each():
            print(f"  LU.b at {place(area.bbox(), dbu)}: N+ area with no substrate tie")
        return nplus.count()

    beyond = uncovered(nplus, ties, limit).merged()

    # Bisect for the distance that covers every N+ point. Whatever one step
    # covers stays covered, so only the rest is carried on.
    if beyond.is_empty():
        low, high, rest = 0, limit, nplus
    else:
        extent = (nplus + ties).bbox()
        low, high, rest = limit, math.ceil(math.hypot(extent.width(), extent.height())), beyond
    for _ in range(SEARCH_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        left = uncovered(rest, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left

    print(f"LU.b: worst {um(high, dbu)} um (max {LATCHUP_REACH:.3f} um), "
          f"{counted(beyond.count())}")
    for area in beyond.each():
        box = area.bbox()
        print(f"  LU.b at {place(box, dbu)}: N+ beyond {LATCHUP_REACH:.3f} um of a tie, "
              f"{um(box.width(), dbu)} x {um(box.height(), dbu)} um")
    return beyond.count()


# wide-metal spacing

def check_spacing(rule, metal, values, dbu):
    width, run, space = values
    half = round(width / 2 / dbu)
    limit = round(space / dbu)
    reach = round(SPACE_REACH * space / dbu)

    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{rule}: no line wider than {width:.3f} um")
        return 0

    # The rest of the metal is checked against the wide part rather than the whole
    # layer, because a two-layer check skips a polygon facing its own wide part and
    # would miss the notch beside a wide line. The projection limit is inclusive,
    # so one database unit makes it "above".
    options = dict(metrics=db.Region.Projection, min_projection=round(run / dbu) + 1)
    pairs = wide.space_check(reach, **options)
    pairs += (metal - wide).separation_check(
        wide, reach, zero_distance_mode=db.Region.NeverIncludeZeroDistance, **options)
    if pairs.is_empty():
        print(f"{rule}: no space below {um(reach, dbu)} um beside a line wider than "
              f"{width:.3f} um over a run above {run:.3f} um")
        return 0

    worst = min(pair.distance() for pair in pairs.each())
    close = [pair for pair in pairs.each() if pair.distance() < limit]

    # A gap beside a line that is wide only in part can be found by both checks,
    # so the markers are merged before they are counted.
    markers = db.Region([pair.polygon(0) for pair in close]).merged()
    print(f"{rule}: worst {um(worst, dbu)} um (min {space:.3f} um), {counted(markers.count())}")
    for marker in markers.each():
        box = marker.bbox()
        gap = min(pair.distance() for pair in close if pair.bbox().touches(box))
        print(f"  {rule} at {place(box, dbu)}: space {um(gap, dbu)} um")
    return markers.count()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    try:
        layout, top, regions = load(args.gds, args.cell)
        dbu = layout.dbu
        drawn = [name for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
                 if not regions[name].is_empty()]
        if not drawn:
            raise RuleError(f"{top.name} has no shapes on Metal1 to Metal5 or TopMetal2")

        print(f"{top.name} in {args.gds}")
        violations = check_latchup(regions, dbu)
        for rule, metal, values in METAL_RULES:
            if metal in drawn:
                violations += check_spacing(rule, regions[metal], values, dbu)
            else:
                print(f"{rule}: not measured, {metal} is not drawn")
    except RuleError as error:
        print(f"check_rules: error: {error}", file=sys.stderr)
        return 2

    print(f"rule_violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
