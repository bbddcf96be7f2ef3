"""The project's own measurement of two of the kit's rules on a drawn layout: the tie
distance of N+ active outside NWell (LU.b) and the space beside wide metal lines (M1.e,
M1.f, Mn.e, Mn.f on Metal1 to Metal5, TM2.bR on TopMetal2). It runs besides the kit's DRC
and exits non-zero on any violation or on any input it cannot measure.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# kit layers as (layer, datatype), from the kit's KLayout layer table
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_DISTANCE = 20.0   # um, LU.b

# The tie is grown by a 256-gon inscribed in the 20 um circle, with its vertices rounded
# toward the centre. Every N+ point farther than 20 um is flagged, and points down to
# 19.997 um may be flagged too; square sizing would pass points up to 28.3 um away.
CIRCLE_VERTICES = 256
FARTHEST_RESOLUTION = 0.002   # um

MAX_LISTED = 5


@dataclass(frozen=True)
class WideSpaceRule:
    name: str
    kit_rule: str
    layer_name: str
    layer: tuple
    space: float   # um, least space beside the wide part
    width: float   # um, a part wider than this is wide
    run: float     # um, facing runs longer than this are measured


WIDE_SPACE_RULES = (
    WideSpaceRule("m1_wide_space", "M1.e", "Metal1", METAL1, 0.22, 0.30, 1.0),
    WideSpaceRule("m1_wide10_space", "M1.f", "Metal1", METAL1, 0.60, 10.0, 10.0),
    WideSpaceRule("m2_wide_space", "M2.e", "Metal2", METAL2, 0.24, 0.39, 1.0),
    WideSpaceRule("m2_wide10_space", "M2.f", "Metal2", METAL2, 0.60, 10.0, 10.0),
    WideSpaceRule("m3_wide_space", "M3.e", "Metal3", METAL3, 0.24, 0.39, 1.0),
    WideSpaceRule("m3_wide10_space", "M3.f", "Metal3", METAL3, 0.60, 10.0, 10.0),
    WideSpaceRule("m4_wide_space", "M4.e", "Metal4", METAL4, 0.24, 0.39, 1.0),
    WideSpaceRule("m4_wide10_space", "M4.f", "Metal4", METAL4, 0.60, 10.0, 10.0),
    WideSpaceRule("m5_wide_space", "M5.e", "Metal5", METAL5, 0.24, 0.39, 1.0),
    WideSpaceRule("m5_wide10_space", "M5.f", "Metal5", METAL5, 0.60, 10.0, 10.0),
    WideSpaceRule("tm2_wide_space", "TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0),
)

# Metal1 must be drawn, since no cell is wired without it; Metal2 and up may be unused,
# and an unused layer is reported as having no shapes.
REQUIRED_METAL = "Metal1"


class LayoutError(Exception):
    """The layout cannot be measured."""


@dataclass
class LatchupResult:
    areas: list        # db.DBox of each N+ area beyond the tie distance
    farthest: float    # um, farthest N+ point from a tie


@dataclass
class WideSpaceViolation:
    center: db.DPoint
    space: float   # um
    run: float     # um


@dataclass
class WideSpaceResult:
    violations: list   # WideSpaceViolation, one per merged marker


@dataclass
class Report:
    lu_b: LatchupResult
    wide: dict         # rule name -> WideSpaceResult, or None for a layer with no shapes


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"no cell {top_name} in {path}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise LayoutError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(c.name for c in tops))
            raise LayoutError(f"{path} has several top cells ({names}): give --top")
        cell = tops[0]

    # a cell that is placed but never defined would drop its shapes unseen
    undefined = sorted(layout.cell(i).name for i in cell.called_cells()
                       if layout.cell(i).is_ghost_cell())
    if undefined:
        raise LayoutError(f"{path} places undefined cells: {', '.join(undefined)}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# latch-up

def inscribed_disc(radius):
    points = []
    for k in range(CIRCLE_VERTICES):
        angle = 2.0 * math.pi * k / CIRCLE_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(n_plus, ties, radius):
    return n_plus - ties.minkowski_sum(inscribed_disc(radius))


def farthest_distance(n_plus, ties, resolution):
    box = (n_plus + ties).bbox()
    low = 0
    high = 2 * int(math.hypot(box.width(), box.height())) + 10
    if not beyond(n_plus, ties, high).is_empty():
        raise LayoutError("lu_b: the farthest N+ point could not be bracketed")
    while high - low > resolution:
        middle = (low + high) // 2
        if beyond(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lu_b(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError("lu_b: no Activ (1/0) in the layout")
    p_implant = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)
    not_pwell = nwell + flat_region(layout, cell, PWELL_BLOCK)

    # N+ active outside NWell. N+ under a PWell block is measured as well, but a tie
    # there does not count, so the check is never looser than the kit's.
    n_plus = activ - p_implant - flat_region(layout, cell, NSD_BLOCK) - nwell

    # Activ with no N+ outside NWell stops the run too: the array always holds NMOS, so
    # an empty N+ set means a wrong layer or implant rather than a latch-up-free layout.
    if n_plus.is_empty():
        raise LayoutError("lu_b: Activ but no N+ active outside NWell to measure")

    # contacted p+ substrate ties
    ties = ((activ & p_implant) - not_pwell).merged()
    ties = ties.overlapping(flat_region(layout, cell, CONT))
    if ties.is_empty():
        raise LayoutError("lu_b: N+ active outside NWell but no contacted p+ substrate tie "
                          "(Activ with pSD and Cont, outside NWell and PWell block)")

    limit = to_dbu(layout, LU_B_DISTANCE)
    areas = [p.bbox().to_dtype(layout.dbu) for p in beyond(n_plus, ties, limit).each_merged()]
    areas.sort(key=lambda box: (box.bottom, box.left))
    farthest = farthest_distance(n_plus, ties, max(1, to_dbu(layout, FARTHEST_RESOLUTION)))
    return LatchupResult(areas, farthest * layout.dbu)


# wide-metal spacing

def facing_run(pair):
    a, b = pair.first, pair.second
    length = a.length()
    if length == 0:
        return 0.0
    ux, uy = a.dx() / length, a.dy() / length
    t1 = (b.p1.x - a.p1.x) * ux + (b.p1.y - a.p1.y) * uy
    t2 = (b.p2.x - a.p1.x) * ux + (b.p2.y - a.p1.y) * uy
    return max(0.0, min(length, max(t1, t2)) - max(0.0, min(t1, t2)))


def check_wide_space(layout, cell, rule):
    metal = flat_region(layout, cell, rule.layer).merged()
    if metal.is_empty():
        return None

    # The wide part is what survives shrinking by half the width limit and growing back,
    # so a line of exactly the limit is not wide. The check measures, in projection, the
    # space from a wide part's edge to any opposite edge of the layer (another shape or
    # a notch of the same one) where the two face each other over a run longer than the
    # run limit. Every such space below the rule's value is a violation.
    half = int(math.floor(rule.width / layout.dbu / 2.0 + 1e-6))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return WideSpaceResult([])

    # Shielding is off. With it on, the metal's own edges, which lie on the wide part's
    # edges, shield every opposite line and nothing is ever flagged. Off, a line behind
    # a nearer one may be flagged as well, which can add markers but never hides one.
    pairs = wide.separation_check(
        metal, to_dbu(layout, rule.space), False, db.Region.Projection, None,
        to_dbu(layout, rule.run) + 1, None, False)

    # one violation per merged marker, so a pair found from both sides counts once
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(0))
    violations = []
    for marker in markers.each_merged():
        box = marker.bbox()
        inside = [p for p in pairs.each() if marker.inside(p.bbox().center())]
        inside = inside or [p for p in pairs.each() if box.overlaps(p.bbox())]
        closest = min(inside, key=lambda p: p.distance())
        violations.append(WideSpaceViolation(
            box.center().to_dtype(layout.dbu),
            closest.distance() * layout.dbu,
            max(facing_run(p) for p in inside) * layout.dbu))
    violations.sort(key=lambda v: (v.space, v.center.x, v.center.y))
    return WideSpaceResult(violations)


def check(path, top_name=None):
    layout, cell = load(path, top_name)
    lu_b = check_lu_b(layout, cell)
    wide = {rule.name: check_wide_space(layout, cell, rule) for rule in WIDE_SPACE_RULES}
    for rule in WIDE_SPACE_RULES:
        if rule.layer_name == REQUIRED_METAL and wide[rule.name] is None:
            raise LayoutError(f"{rule.name}: no {rule.layer_name} "
                              f"({rule.layer[0]}/{rule.layer[1]}) in the layout")
    return Report(lu_b, wide)


def print_report(report, out):
    lu_b = report.lu_b
    print(f"lu_b violations = {len(lu_b.areas)} (farthest N+ point {lu_b.farthest:.2f} um "
          f"from a tie, LU.b {LU_B_DISTANCE:g} um)", file=out)
    for box in lu_b.areas[:MAX_LISTED]:
        print(f"  at ({box.center().x:.2f}, {box.center().y:.2f}) um: N+ beyond "
              f"{LU_B_DISTANCE:g} um of a tie over {box.width():.2f} x {box.height():.2f} um",
              file=out)
    if len(lu_b.areas) > MAX_LISTED:
        print(f"  and {len(lu_b.areas) - MAX_LISTED} more", file=out)

    for rule in WIDE_SPACE_RULES:
        result = report.wide[rule.name]
        if result is None:
            print(f"{rule.name}: no shapes on {rule.layer_name}", file=out)
            continue
        count = len(result.violations)
        if count == 0:
            print(f"{rule.name} violations = 0", file=out)
            continue
        print(f"{rule.name} violations = {count} (closest {result.violations[0].space:.3f} um, "
              f"{rule.kit_rule} {rule.space:g} um beside lines wider than {rule.width:g} um)",
              file=out)
        for v in result.violations[:MAX_LISTED]:
            print(f"  at ({v.center.x:.3f}, {v.center.y:.3f}) um: space {v.space:.3f} um "
                  f"over a {v.run:.2f} um run", file=out)
        if count > MAX_LISTED:
            print(f"  and {count - MAX_LISTED} more", file=out)


def violation_count(report):
    wide = sum(len(r.violations) for r in report.wide.values() if r is not None)
    return len(report.lu_b.areas) + wide


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m jerram.layout_rules",
        description="LU.b and wide-metal spacing on a drawn layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the layout's only top cell)")
    args = parser.parse_args(argv)

    try:
        report = check(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2
    print_report(report, sys.stdout)
    count = violation_count(report)
    print(f"layout_rules: {'FAIL' if count else 'PASS'}, violations = {count}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
