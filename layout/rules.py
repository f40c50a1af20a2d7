"""Two SG13G2 rules measured on a GDS: latch-up tie distance (LU.b) and the space beside wide metal."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH_UM = 20.0

# layer, width above which a line is wide, parallel run above which the rule holds, space
WIDE_SPACE_RULES = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def load(path, cell_name=None):
    """The top cell of a GDS, flattened. A missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is unreadable: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def disc(radius_dbu, sides=128):
    """A polygon inscribed in a circle, so that a sum with it never reaches past the radius."""
    points = [
        db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides)), round(radius_dbu * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ]
    return db.Polygon(points)


def untied_nplus(layout, cell):
    """Parts of N+ active outside the n-well that lie farther than 20 um from every substrate tie."""
    dbu = layout.dbu
    active = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = active - psd - nwell
    ties = (active & psd) - nwell
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus
    reach = ties.minkowski_sum(disc(TIE_REACH_UM / dbu))
    reach.merge()
    return nplus - reach


def wide_space_errors(layout, cell, layer, width_um, run_um, space_um):
    """Edge pairs closer than the space, over a parallel run above the given length, where one edge is a wide line's."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    half = int(round(width_um / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(
        int(round(space_um / dbu)), False, db.Metrics.Projection, None, int(round(run_um / dbu)) + 1, None
    )
    errors = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            on_wide = db.Edges([edge]) & wide_edges
            if not on_wide.is_empty() and on_wide.length() > 0:
                errors.append(pair)
                break
    return errors


def measure(path, cell_name=None):
    """Violation counts by rule name."""
    layout, cell = load(path, cell_name)
    counts = {"LU.b": untied_nplus(layout, cell).count()}
    for name, layer, width, run, space in WIDE_SPACE_RULES:
        counts[name] = len(wide_space_errors(layout, cell, layer, width, run, space))
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(argv)
    try:
        counts = measure(options.gds, options.cell)
    except ValueError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name} = {count}")
        if count:
            print(f"fail {name}: {count} places")
    total = sum(counts.values())
    print(f"rule_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
