"""Space beside wide TopMetal2: the kit's recommended rule TM2.bR, 5 um beside a line wider than 5 um over a
parallel run of more than 50 um.

The kit's KLayout deck writes this rule as the separation of TopMetal2 from its own wide part. Its run_drc.py with
--table=topmetal2 reported none of the gaps that this check finds in the layouts of commit 1394a4b
(test_the_issues_report_on_the_first_if_filter), so sign-off's DRC does not hold the rule. This check takes each
wide part of a TopMetal2 polygon, as the deck finds it (sized in by half the width and out again), against every
other TopMetal2 polygon. A notch inside one polygon is not checked.
"""

import klayout.db as db

from cusp_cells.kit import LAYERS, RULES


def wide_spacing_errors(layout, cell=None):
    """Centres, in um, of the gaps beside wide TopMetal2 that break TM2.bR in the cell (the top cell by default).

    A cell with no TopMetal2 is refused: nothing would have been checked.
    """
    top = cell or layout.top_cell()
    index = layout.find_layer(*LAYERS["TopMetal2"])
    metal = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    if metal.is_empty():
        raise ValueError(f"cell {top.name} holds no TopMetal2 to check")
    dbu = layout.dbu

    def units(value):
        return round(value / dbu)

    half = units(RULES["tm2_wide_width"] / 2)
    space = units(RULES["tm2_wide_space"])
    run = units(RULES["tm2_wide_run"]) + 1
    errors = set()
    for part in metal.sized(-half).sized(half).each():
        part = db.Region(part)
        others = metal - metal.interacting(part)
        for pair in others.separation_check(part, space, False, db.Metrics.Euclidian, None, run, None).each():
            centre = pair.bbox().center()
            errors.add((round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    return sorted(errors)
