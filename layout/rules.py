"""Latch-up tie distance (LU.b) and wide-metal spacing of an SG13G2 layout."""

import math
import sys
from pathlib import Path

import klayout.db as db

DEFAULT_GDS = Path(__file__).resolve().parent.parent / "build" / "layout" / "core.gds"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_REACH = 20.0

# name, layer, space, wide above, parallel run above (um)
WIDE_RULES = [
    ("m1_e", (8, 0), 0.22, 0.3, 1.0),
    ("m1_f", (8, 0), 0.6, 10.0, 10.0),
    ("m2_e", (10, 0), 0.24, 0.39, 1.0),
    ("m2_f", (10, 0), 0.6, 10.0, 10.0),
    ("m3_e", (30, 0), 0.24, 0.39, 1.0),
    ("m3_f", (30, 0), 0.6, 10.0, 10.0),
    ("m4_e", (50, 0), 0.24, 0.39, 1.0),
    ("m4_f", (50, 0), 0.6, 10.0, 10.0),
    ("m5_e", (67, 0), 0.24, 0.39, 1.0),
    ("m5_f", (67, 0), 0.6, 10.0, 10.0),
    ("tm2_br", (134, 0), 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path} has several top cells ({names})")
    if tops[0].bbox().empty():
        raise LayoutError(f"top cell {tops[0].name} in {path} is empty")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def reach(sources, distance):
    # The 128-gon is inscribed in the circle, so a tie is never credited beyond its range.
    # The reach comes out short by at most 0.03 %.
    corners = 128
    circle = db.Polygon([
        db.Point(round(distance * math.cos(2 * math.pi * k / corners)),
                 round(distance * math.sin(2 * math.pi * k / corners)))
        for k in range(corners)
    ])
    return sources.minkowski_sum(circle)


def farthest_distance(targets, sources, resolution=2):
    """Largest distance from a point of targets to the nearest point of sources, in database units."""
    if targets.is_empty():
        return 0
    if sources.is_empty():
        return math.inf

    box = targets.bbox() + sources.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > resolution:
        middle = (low + high) // 2
        if (targets - reach(sources, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    """Return (farthest N+ point from a substrate tie in um, N+ regions beyond reach, N+ regions)."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)

    # kit derivations of PWell, N+ FET active and ptap
    digisub = shapes(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_gap
    n_active = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell
    ptap = activ & psd & pwell

    # Any part of N+ beyond the reach fails, not only N+ entirely out of reach as in the kit's deck.
    limit = round(TIE_REACH / layout.dbu)
    beyond = n_active - reach(ptap, limit)
    violations = n_active.overlapping(beyond).count()
    distance = farthest_distance(n_active, ptap) * layout.dbu
    return distance, violations, n_active.count()


def wide_space_errors(metal, space, width, run, exclude=None):
    """Edge pairs closer than space beside the parts of metal wider than width, over a run above run (dbu)."""
    candidates = metal - exclude if exclude is not None else metal
    half = width // 2
    wide = candidates.sized(-half).sized(half)

    # Shielding is turned off. With it, two wide lines shield each other and only the gaps
    # between a wide and a narrow line are found.
    return metal.separation_check(wide, space, False, db.Region.Euclidian, None, run + 1, None, False)


def wide_spacing(layout, cell):
    """Violation regions per wide-spacing rule, keyed by rule name."""
    counts = {}
    ind = shapes(layout, cell, IND)
    for name, layer, space, width, run in WIDE_RULES:
        metal = shapes(layout, cell, layer)
        exclude = ind if name == "tm2_br" else None
        errors = wide_space_errors(metal, round(space / layout.dbu), round(width / layout.dbu),
                                   round(run / layout.dbu), exclude)

        # both lines of a wide pair report the same gap
        counts[name] = errors.polygons().merged().count()
    return counts


def main(argv):
    path = argv[1] if len(argv) > 1 else str(DEFAULT_GDS)
    try:
        layout, cell = load(path)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    distance, violations, regions = latchup(layout, cell)
    if regions == 0:
        print("rules: note: no N+ active outside NWell, LU.b has nothing to check", file=sys.stderr)
    elif math.isinf(distance):
        print("rules: no substrate tie in the layout, every N+ region fails LU.b", file=sys.stderr)
    counts = wide_spacing(layout, cell)

    print(f"lub_max_um = {distance:.3f}")
    print(f"lub_violations = {violations}")
    print(f"wide_spacing_violations = {sum(counts.values())}")
    for name, count in counts.items():
        print(f"wide_spacing_{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
