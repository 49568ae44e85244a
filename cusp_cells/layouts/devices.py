from dataclasses import dataclass

import klayout.db as db

from ..kit import RULES
from .draw import Rect, contacts, pcell, rect, region, snap

STRIP_WIDTH = 0.26
POLY_BAR = 0.30
GATE_TAP = 0.30
MIN_M1_AREA = 0.09


@dataclass
class Unit:
    """A kit MOS PCell and the geometry that the wiring needs, relative to its Activ corner."""

    cell: object
    activ: Rect
    strips: list
    fingers: list

    @property
    def width(self):
        return self.activ.width

    @property
    def height(self):
        return self.activ.height

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def mos_unit(layout, device, finger_w, length, fingers):
    cell = pcell(layout, device, w=round(finger_w * fingers, 4), l=length, ng=fingers)
    activ, strips, fingers_drawn = unit_geometry(cell)
    if len(strips) != fingers + 1 or len(fingers_drawn) != fingers:
        raise RuntimeError(f"the kit's {device} PCell drew {len(strips)} strips and {len(fingers_drawn)} gates "
                           f"for {fingers} fingers")
    return Unit(cell, activ, strips, fingers_drawn)


def unit_geometry(cell):
    activ = Rect.from_box(region(cell, "Activ").bbox())
    strips = sorted((Rect.from_box(p.bbox()) for p in region(cell, "Metal1").merged().each()), key=lambda r: r.x0)
    fingers = sorted((Rect.from_box(p.bbox()) for p in region(cell, "GatPoly").merged().each()), key=lambda r: r.x0)
    return activ, strips, fingers


def row_unit(layout, device, finger_w, length, fingers):
    """A kit MOS PCell drawn so that a row's gate bar and strip runs join it.

    Under 0.3 um the kit draws a dogbone: the Activ narrows to the finger width under the gates, the gates end
    0.18 um past the narrow part, short of a bar placed 0.18 um past the contact heads, and the Metal1 strips
    stop 0.02 um inside the heads. A cell of its own then carries the kit's PCell, each gate carried on to the
    usual extension past the heads at both ends, and each strip carried over the heads' whole height, so the
    unit has the outline of a finger of 0.3 um or more.
    """
    unit = mos_unit(layout, device, finger_w, length, fingers)
    top = unit.activ.y1 + RULES["gat_extension"]
    bottom = unit.activ.y0 - RULES["gat_extension"]
    short_gates = any(finger.y1 < top - 1e-6 or finger.y0 > bottom + 1e-6 for finger in unit.fingers)
    short_strips = any(strip.y1 < unit.activ.y1 - 1e-6 or strip.y0 > unit.activ.y0 + 1e-6
                       for strip in unit.strips)
    if not (short_gates or short_strips):
        return unit
    cell = layout.create_cell(layout.unique_cell_name(f"{unit.cell.name}_row"))
    cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans()))
    for finger in unit.fingers:
        rect(cell, "GatPoly", Rect(finger.x0, bottom, finger.x1, top))
    for strip in unit.strips:
        rect(cell, "Metal1", Rect(strip.x0, unit.activ.y0, strip.x1, unit.activ.y1))
    activ, strips, fingers_drawn = unit_geometry(cell)
    return Unit(cell, activ, strips, fingers_drawn)


def bar_span(x, fingers):
    """x range of a poly bar over the fingers of a unit placed at x, at least wide enough for one contact."""
    x0 = x + fingers[0].x0
    x1 = x + fingers[-1].x1
    minimum = RULES["cont_size"] + 2 * (RULES["cont_in_poly"] + 0.02)
    if x1 - x0 < minimum:
        middle = (x0 + x1) / 2
        x0, x1 = middle - minimum / 2, middle + minimum / 2
    return x0, x1


def contacted_bar(cell, cut_row):
    """Contacts along cut_row and the Metal1 over them."""
    contacts(cell, cut_row, 0.0)
    metal = cut_row.grown(RULES["m1_cont_endcap"])

    # a single finger leaves too small a pad, so it grows away from the Activ
    if metal.width * metal.height < MIN_M1_AREA:
        metal.y1 = metal.y0 + snap(MIN_M1_AREA / metal.width + 0.01)
    rect(cell, "Metal1", metal)
    return metal


def gate_bar(cell, unit, x, y, fingers=None):
    """Poly bar joining the gate ends above the unit placed at (x, y), with its Metal1 contact bar."""
    x0, x1 = bar_span(x, fingers or unit.fingers)
    top = y + unit.activ.y1
    poly = Rect(x0, top + RULES["gat_extension"], x1, top + RULES["gat_extension"] + POLY_BAR)
    rect(cell, "GatPoly", poly)
    cut_row = Rect(poly.x0 + RULES["cont_in_poly"], poly.cy - RULES["cont_size"] / 2,
                   poly.x1 - RULES["cont_in_poly"], poly.cy + RULES["cont_size"] / 2)
    return contacted_bar(cell, cut_row)
