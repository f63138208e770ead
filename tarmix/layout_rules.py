"""Metal1's space beside wide lines, rule M1.e of the SG13G2 Layout Rules (section 5.16, Metal1), on a drawn cell.

M1.e: the space of Metal1 lines is at least 0.22 um where at least one of the two lines is wider than 0.3 um
and they run side by side for more than 1.0 um.

The kit's KLayout deck, which signoff's drc runs, checks M1.e as the separation between Metal1 and its own
parts wider than 0.3 um, and that reports nothing where both lines that face each other are wide. This
measurement takes the rule as written: every Metal1 space under 0.22 um with a projected run of more than
1.0 um, between edges of which at least one bounds a part wider than 0.3 um. Spaces within one polygon
(notches) count as spaces between lines do.
"""

import os

import klayout.db as db

METAL1 = (8, 0)
WIDE_UM = 0.3   # a line wider than this
SPACE_UM = 0.22  # needs this space beside it
RUN_UM = 1.0    # over a parallel run longer than this


class LayoutRuleError(Exception):
    """The layout could not be read or holds nothing to judge."""


def wide_space_faults(layout, cell, layer=METAL1, wide_um=WIDE_UM, space_um=SPACE_UM, run_um=RUN_UM):
    """The centres (x, y) in um of the spaces in `cell` that break the rule, sorted."""
    index = layout.find_layer(*layer)
    if index is None:
        raise LayoutRuleError(f"layer {layer[0]}/{layer[1]} is not in the layout")
    metal = db.Region(cell.begin_shapes_rec(index)).merged()
    if metal.is_empty():
        raise LayoutRuleError(f"cell {cell.name} has no shape on layer {layer[0]}/{layer[1]}")
    dbu = layout.dbu
    half = round(wide_um / 2 / dbu)
    # what survives shrinking by half the width and growing back is wider than it; a line of exactly
    # that width shrinks to nothing. 90-degree corners are kept, so a wide rectangle comes back whole
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(round(space_um / dbu), False, db.Metrics.Projection, None,
                              round(run_um / dbu) + 1, None)
    faults = []
    for pair in pairs.each():
        beside_wide = any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second))
        if beside_wide:
            centre = pair.bbox().to_dtype(dbu).center()
            faults.append((round(centre.x, 4), round(centre.y, 4)))
    return sorted(faults)


def wide_space_faults_in_gds(path, top, **rule):
    """The same, for the cell named `top` of a GDS file."""
    if not os.path.isfile(path):
        raise LayoutRuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutRuleError(f"{path} could not be read: {error}") from error
    cell = layout.cell(top)
    if cell is None:
        raise LayoutRuleError(f"{path} has no cell {top}")
    return wide_space_faults(layout, cell, **rule)
