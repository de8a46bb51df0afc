#!/usr/bin/env python3
"""Measure SG13G2 rules LU.b and the wide-metal spacing rule on a GDS with our own klayout.db code."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0
CIRCLE_POINTS = 128
BISECTION_STEPS = 60

# wide-metal rules: short name, layer, rule, wider than, run above, least space (um)
WIDE_RULES = [("m1", "Metal1", "M1.e", 0.3, 1.0, 0.22), ("m1", "Metal1", "M1.f", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"m{number}", f"Metal{number}", f"M{number}.e", 0.39, 1.0, 0.24),
                   (f"m{number}", f"Metal{number}", f"M{number}.f", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("tm2", "TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class Unusable(Exception):
    pass


def load(path, cell_name=None):
    """The layout and its chosen top cell, or Unusable."""
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Unusable(f"{path}: not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unusable(f"{path}: unreadable ({error})") from None

    if cell_name is None:
        tops = list(layout.each_top_cell())
        if not tops:
            raise Unusable(f"{path}: no cells")
        if len(tops) > 1:
            names = ", ".join(layout.cell(index).name for index in tops)
            raise Unusable(f"{path}: several top cells ({names}), choose one with --cell")
        cell = layout.cell(tops[0])
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unusable(f"{path}: no cell named {cell_name}")

    if cell.bbox().empty():
        raise Unusable(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, name):
    """The merged shapes of one layer with the hierarchy flattened."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    """A polygon inscribed in the circle, so that a tie grown by it never reaches beyond the true distance."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    """The parts of nplus farther than radius (dbu) from every tie."""
    if radius <= 0:
        return nplus.not_(ties)

    # Tie rings are split into convex pieces first, because a Minkowski sum of a ring with its hole
    # took about five times longer.
    disk = circle(radius)
    grown = db.Region([piece.minkowski_sum(disk, False) for piece in ties.decompose_convex_to_region().each()])
    return nplus.not_(grown)


def farthest(nplus, ties, low, high):
    """The largest distance (dbu) from a point of nplus to its nearest tie, bisected between low and high."""
    if uncovered(nplus, ties, low).is_empty():
        return low
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def reach(box, ties):
    """An upper bound (dbu) on the distance from any point of box to a tie, taken from tie vertices."""
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    vertices = [next(tie.each_point_hull()) for tie in ties.each()]
    return math.ceil(min(max(corner.distance(vertex) for corner in corners) for vertex in vertices)) + 1


def nearby(ties, box, distance):
    """The ties within distance (dbu) of box."""
    return ties.interacting(db.Region(box.enlarged(distance, distance)))


def lu_b(layout, cell):
    """LU.b figures: (violations, worst distance um, messages, notes)."""
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    nwell = region(layout, cell, "NWell")

    # We take PWell as everything outside NWell, so N+ under PWell:block is checked too. The kit's deck
    # leaves PWell:block (and a DigiSub edge) out of PWell for both. A pSD Activ under PWell:block is
    # still no tie here, because it does not reach the PWell.
    psd = region(layout, cell, "pSD")
    nplus = activ.not_(psd.join(region(layout, cell, "nSD.block"))).not_(nwell)
    ties = activ.and_(psd).not_(nwell).not_(region(layout, cell, "PWell.block"))
    nplus.merge()
    ties.merge()

    notes = []
    if activ.is_empty():
        notes.append(f"LU.b: no Activ {LAYERS['Activ']} in {cell.name}, so there is no N+ to measure")
    elif nplus.is_empty():
        notes.append(f"LU.b: no N+ Activ outside NWell in {cell.name}, so the rule holds with nothing to measure")
    if nplus.is_empty():
        return 0, 0.0, [], notes

    if ties.is_empty():
        notes.append(f"LU.b: no pSD Activ tie outside NWell in {cell.name}")
        messages = [f"LU.b on N+ Activ: area at {box_text(piece.bbox(), dbu)} um has no substrate tie at all"
                    for piece in nplus.each()]
        return len(messages), math.inf, messages, notes

    # Every part of every N+ area is checked, where the kit's deck passes a whole N+ polygon as soon
    # as any part of it comes within 20 um of a tie (not_interacting), with octagon growth.
    limit = round(LU_B_UM / dbu)
    far = uncovered(nplus, ties, limit)
    messages = []
    worst = 0
    for piece in nplus.each():
        area = db.Region(piece)
        if not far.interacting(area).is_empty():
            high = reach(piece.bbox(), ties)
            distance = farthest(area, nearby(ties, piece.bbox(), high), limit, high)
            worst = max(worst, distance)
            part = far.and_(area).bbox()
            messages.append(f"LU.b on N+ Activ: area at {box_text(piece.bbox(), dbu)} um is {distance * dbu:.3f} um "
                            f"from the nearest tie (limit {LU_B_UM:g} um), beyond the limit at {box_text(part, dbu)} um")
    if not messages:
        worst = farthest(nplus, nearby(ties, nplus.bbox(), limit), 0, limit)
    return len(messages), worst * dbu, messages, notes


def wide_space(layout, cell):
    """Wide-metal spacing figures: ({short name: violations}, messages, notes)."""
    dbu = layout.dbu
    counts = {}
    messages = []
    metals = {}
    for short, layer, rule, width, run, space in WIDE_RULES:
        counts.setdefault(short, 0)
        if layer not in metals:
            metals[layer] = region(layout, cell, layer)
        metal = metals[layer]
        if metal.is_empty():
            continue

        # Wide parts survive an opening by half the width limit, so only lines strictly wider than the
        # limit remain. The run must exceed its limit by at least one database unit, as in the kit's deck.
        # TopMetal2 under IND (27/0) is kept in TM2.bR, and TM2.bR always runs; the kit's deck leaves
        # inductors out and runs TM2.bR only with its recommended rules.
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding is off, because the edges of a wide line coincide with those of its own metal and
        # then hide the gap between two wide lines. KLayout 0.30.12 misses such a gap in the kit's deck
        # too, whose sep is shielded. The basic width and space rules keep a third line out of an .e or
        # TM2.bR gap, so measuring through one can only happen in an .f gap.
        pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                       shielded=False)

        # one marker for each merged gap, since a gap between two wide lines yields two edge pairs
        markers = list(pairs.polygons().merged().each())
        gaps = {}
        for pair in pairs.each():
            corner = next(pair.polygon(0).each_point_hull())
            for index, marker in enumerate(markers):
                if marker.inside(corner):
                    gaps[index] = min(gaps.get(index, pair.distance()), pair.distance())
                    break
        for index, marker in enumerate(markers):
            counts[short] += 1
            gap = f"space {gaps[index] * dbu:.3f} um" if index in gaps else "a space"
            messages.append(f"{rule} on {layer}: {gap} under {space:g} um beside a line wider than {width:g} um "
                            f"over a run above {run:g} um, at {box_text(marker.bbox(), dbu)} um")

    absent = [layer for layer, metal in metals.items() if metal.is_empty()]
    notes = []
    if len(absent) == len(metals):
        notes.append(f"wide-metal spacing: no shapes on any of {', '.join(absent)} in {cell.name}, so there is nothing to measure")
    elif absent:
        notes.append(f"wide-metal spacing: no shapes on {', '.join(absent)} in {cell.name}")
    return counts, messages, notes


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rule of SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 2

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except Unusable as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    lu_count, lu_worst, lu_messages, lu_notes = lu_b(layout, cell)
    space_counts, space_messages, space_notes = wide_space(layout, cell)

    for line in lu_notes + space_notes:
        print(f"note: {line}", file=sys.stderr)
    for line in lu_messages + space_messages:
        print(f"violation: {line}", file=sys.stderr)

    print(f"lu_b_violations = {lu_count}")
    print(f"lu_b_worst_um = {lu_worst:.3f}")
    for short, count in space_counts.items():
        print(f"wide_space_{short}_violations = {count}")
    total = sum(space_counts.values())
    print(f"wide_space_violations = {total}")
    return 1 if lu_count or total else 0


if __name__ == "__main__":
    sys.exit(main())
