"""Latch-up tie distance (LU.b) and wide-metal spacing of SG13G2, measured on a drawn GDS."""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE_UM = 20.0
TIE_SEARCH_UM = 200.0

# layer, width above which a line is wide, parallel run above which the space applies, least space
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as fault:
        raise LayoutError(f"{path}: not a readable layout ({fault})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def um(layout, value):
    return int(round(value / layout.dbu))


def tie_distances(layout, cell):
    """Worst distance from any part of an N+ area outside a well to a substrate tie, one per N+ area."""
    outline = db.Region(cell.bbox().enlarged(um(layout, TIE_SEARCH_UM), um(layout, TIE_SEARCH_UM)))
    pwell = outline - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    n_plus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    step = um(layout, 0.05)
    worst = []
    for polygon in n_plus.each():
        area = db.Region(polygon)
        if ties.is_empty():
            worst.append(float("inf"))
            continue
        low, high = 0, step
        while not (area - ties.sized(high)).is_empty():
            low, high = high, 2 * high
            if high > um(layout, TIE_SEARCH_UM):
                high = None
                break
        if high is None:
            worst.append(float("inf"))
            continue
        while high - low > step:
            middle = (low + high) // 2
            if (area - ties.sized(middle)).is_empty():
                high = middle
            else:
                low = middle
        worst.append(high * layout.dbu)
    return worst


def wide_spacing(layout, cell):
    """Spaces below the wide-line rule, as (layer, least space, found space, x, y) tuples."""
    found = []
    for name, layer, width, run, space in WIDE_SPACING:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = um(layout, width / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(um(layout, space), False, db.Metrics.Euclidian, 90,
                                  um(layout, run) + 1, None)
        for pair in pairs.each():
            probes = db.Region()
            for edge in (pair.first, pair.second):
                probes.insert(edge.bbox().enlarged(1, 1))
            if wide.interacting(probes).is_empty():
                continue
            centre = pair.bbox().center()
            found.append((name, space, pair.distance() * layout.dbu,
                          centre.x * layout.dbu, centre.y * layout.dbu))
    return found


def netlist_cells(path):
    try:
        text = open(path, errors="replace").read()
    except OSError as fault:
        raise LayoutError(f"{path}: {fault.strerror}") from None
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("--cell", help="top cell to check, when a file has several")
    parser.add_argument("--netlist", help="netlist extracted from the same layouts, which must define each top cell")
    args = parser.parse_args(argv)

    worst_tie = 0.0
    tie_misses = 0
    spacing_misses = 0
    for path in args.layouts:
        try:
            layout, cell = load(path, args.cell)
            if args.netlist and cell.name.lower() not in netlist_cells(args.netlist):
                raise LayoutError(f"{path}: cell {cell.name} is not in the netlist {args.netlist}")
        except LayoutError as fault:
            print(f"kit_rules: {fault}", file=sys.stderr)
            return 1
        distances = tie_distances(layout, cell)
        misses = [d for d in distances if d > TIE_DISTANCE_UM]
        spaces = wide_spacing(layout, cell)
        for name, least, space, x, y in spaces:
            print(f"note: {cell.name} {name} space {space:.3f} um below {least} um at ({x:.2f}, {y:.2f})")
        print(f"note: {cell.name} has {len(distances)} N+ areas outside a well, worst tie distance "
              f"{max(distances, default=0.0):.2f} um")
        worst_tie = max([worst_tie] + distances)
        tie_misses += len(misses)
        spacing_misses += len(spaces)

    if worst_tie == float("inf"):
        print("note: an N+ area outside a well has no substrate tie within "
              f"{TIE_SEARCH_UM:.0f} um", file=sys.stderr)
        worst_tie = TIE_SEARCH_UM
    print(f"lu_b_worst_um = {worst_tie:.2f}")
    print(f"lu_b_violations = {tie_misses}")
    print(f"wide_space_violations = {spacing_misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
