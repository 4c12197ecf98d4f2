#!/usr/bin/env python3
# Latch-up tie distance and wide-metal spacing

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# LU.d1 counts tie Activ only this far from a contact. The reach is grown
# inside the tie in small steps, as the kit's deck does, so it follows a
# ring around its bends instead of jumping across its hole.
CONTACT_REACH_UM = 6.0
CONTACT_STEPS = 30

# layer, wider than (um), parallel run above (um), least space (um)
WIDE_SPACING = [
    ("metal1", 0.3, 1.0, 0.22),
    ("metal1", 10.0, 10.0, 0.6),
    *[(f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("topmetal2", 5.0, 50.0, 5.0),
]

# Pairs are searched this far beyond each rule's space, so the least space
# printed is exact wherever it lies within the window.
SPACE_WINDOW_UM = 2.0

# Halving steps of the tie-distance search; 24 steps resolve 1 nm up to 16 mm.
DISTANCE_STEPS = 24
DISK_SIDES = 256


class RuleError(Exception):
    pass


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disk(radius_dbu):
    # vertices on the circle, so the grown ties never reach further than the
    # radius and the distance found is never below the true one
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def uncovered(area, ties, radius_dbu):
    if radius_dbu <= 0:
        return area - ties
    return area - ties.minkowski_sum(disk(radius_dbu))


def contacted_ties(layout, cell, substrate_mask):
    """Substrate tie Activ within LU.d1's reach of a contact on it."""
    ties = (region(layout, cell, "activ") & region(layout, cell, "psd")) - substrate_mask
    reached = region(layout, cell, "cont") & ties
    step = round(CONTACT_REACH_UM / CONTACT_STEPS / layout.dbu)
    for _ in range(CONTACT_STEPS):
        if reached.is_empty():
            break
        reached = reached.sized(step) & ties
    return reached


def tie_distance(layout, cell):
    """Farthest distance from N+ area in the substrate to a contacted substrate tie."""
    substrate_mask = region(layout, cell, "nwell") + region(layout, cell, "pwell_block")
    activ = region(layout, cell, "activ")
    psd = region(layout, cell, "psd")
    nplus = (activ - psd - region(layout, cell, "nsd_block")) - substrate_mask
    if nplus.is_empty():
        return None
    ties = contacted_ties(layout, cell, substrate_mask)
    if ties.is_empty():
        raise RuleError("N+ area in the substrate but no contacted substrate tie")

    reach = round(TIE_REACH_UM / layout.dbu)
    violations = nplus.interacting(uncovered(nplus, ties, reach)).count()

    # halve the interval that holds the farthest distance
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    for _ in range(DISTANCE_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, violations


def wide_spacing(layout, cell):
    """Least space beside a wide line, its margin and the violation count."""
    least, margin, violations = None, None, 0
    for name, width, run, space in WIDE_SPACING:
        metal = region(layout, cell, name)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        window = round((space + SPACE_WINDOW_UM) / layout.dbu)
        # Shielding is off, because the wide part's own edges lie on the
        # metal's and would hide every neighbour beyond them. Each gap then
        # comes back from both sides, so pairs are counted once.
        pairs = metal.separation_check(wide, window, metrics=db.Metrics.Projection,
                                       min_projection=round(run / layout.dbu) + 1, shielded=False)
        seen = set()
        for pair in pairs.each():
            distance = pair.distance() * layout.dbu
            key = tuple(sorted([(pair.first.p1.x, pair.first.p1.y, pair.first.p2.x, pair.first.p2.y),
                                (pair.second.p1.x, pair.second.p1.y, pair.second.p2.x, pair.second.p2.y)]))
            if distance <= 0 or key in seen:
                continue
            seen.add(key)
            if least is None or distance < least:
                least = distance
            if margin is None or distance - space < margin:
                margin = distance - space
            if distance < space - 1e-9:
                violations += 1
    return least, margin, violations


def measure(paths, report=print):
    tie_worst, tie_violations, tie_cells = None, 0, 0
    space_least, space_margin, space_violations = None, None, 0
    for path in paths:
        layout, cell = read_cell(path)
        name = cell.name
        report(f"rules: reading {path} ({name})")
        try:
            ties = tie_distance(layout, cell)
        except RuleError as error:
            raise RuleError(f"{path}: {error}") from None
        if ties is None:
            report(f"rules: {name}: no N+ area in the substrate")
        else:
            distance, count = ties
            tie_cells += 1
            report(f"rules: {name}: LU.b farthest N+ from a contacted tie {distance:.3f} um, {count} violations")
            tie_worst = distance if tie_worst is None else max(tie_worst, distance)
            tie_violations += count
        least, margin, count = wide_spacing(layout, cell)
        if least is None:
            report(f"rules: {name}: no wide line has a neighbour within {SPACE_WINDOW_UM} um of its space")
        else:
            report(f"rules: {name}: least space beside a wide line {least:.3f} um, "
                   f"margin {margin:.3f} um, {count} violations")
            space_least = least if space_least is None else min(space_least, least)
            space_margin = margin if space_margin is None else min(space_margin, margin)
        space_violations += count
    if tie_cells == 0:
        raise RuleError("no layout holds N+ area, so LU.b measured nothing")
    if space_margin is None:
        # every neighbour is further than the window, which bounds the margin
        space_margin = SPACE_WINDOW_UM
        space_least = min(space for _, _, _, space in WIDE_SPACING) + SPACE_WINDOW_UM
    return {
        "lub_worst_um": tie_worst,
        "lub_violations": tie_violations,
        "wide_space_worst_um": space_least,
        "wide_space_margin_um": space_margin,
        "wide_space_violations": space_violations,
    }


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on GDS files")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.gds)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
