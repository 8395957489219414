# ==============================================================================
# rules.py: latch-up tie distance and wide-metal spacing
# ==============================================================================
"""Measures two of the kit's rules on a GDS through KLayout's Python and lists every violation."""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
# LU.b: every part of an N+ area (Activ without pSD, outside NWell) lies within 20 um of a
# substrate tie (Activ with pSD and a contact, outside NWell).
TIE_REACH_UM = 20.0

# ---- wide-metal rules: layer, name, width above, run above, least space, um ----
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
WIDE_RULES = [
    ("Metal1",    0.30,  1.0,  0.22),
    ("Metal2",    0.39,  1.0,  0.24),
    ("Metal3",    0.39,  1.0,  0.24),
    ("Metal4",    0.39,  1.0,  0.24),
    ("Metal5",    0.39,  1.0,  0.24),
    ("Metal1",    10.0,  10.0, 0.60),
    ("Metal2",    10.0,  10.0, 0.60),
    ("Metal3",    10.0,  10.0, 0.60),
    ("Metal4",    10.0,  10.0, 0.60),
    ("Metal5",    10.0,  10.0, 0.60),
    ("TopMetal2", 5.0,   50.0, 5.00),
]


class RuleError(Exception):
    """The GDS can't be judged."""


def read(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"can't read {path}: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells: name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def lu_b(layout, cell):
    """Boxes of N+ area outside NWell farther than TIE_REACH_UM from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return []
    reach = um(layout, TIE_REACH_UM)
    # Mode 2 cuts the corners at 45 degrees, so a corner of the reach lies within 20 um.
    far = nplus - ties.sized(reach, reach, 2)
    return [polygon.bbox() for polygon in far.merged().each()]


def wide_spacing(layout, cell):
    """(rule text, box) for every pair of facing edges too close beside a wide line."""
    found = []
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        half = um(layout, width / 2.0) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        beside = wide.sized(1)
        pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None,
                                  um(layout, run) + 1)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                part = db.Edges([edge]).inside_part(beside)
                if part.length() > um(layout, run):
                    text = f"{name} space {pair.distance() * layout.dbu:.3f} um < {space} um " \
                           f"beside a line wider than {width} um over a run above {run} um"
                    found.append((text, pair.bbox()))
                    break
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = read(args.gds, args.cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu
    far = lu_b(layout, cell)
    for box in far:
        print(f"LU.b: N+ farther than {TIE_REACH_UM} um from a substrate tie at {box.to_dtype(dbu)}")
    close = wide_spacing(layout, cell)
    for text, box in close:
        print(f"{text} at {box.to_dtype(dbu)}")
    print(f"lu_b_violations = {len(far)}")
    print(f"wide_space_violations = {len(close)}")
    return 1 if far or close else 0


if __name__ == "__main__":
    sys.exit(main())
