from dataclasses import dataclass

from ..kit import RULES
from .devices import GATE_TAP, STRIP_WIDTH, gate_bar, row_unit
from .draw import Rect, place, rect, snap, via


def row_positions(widths, gap):
    """Left edges of units of the given widths in a row centred on x = 0."""
    total = sum(widths) + gap * (len(widths) - 1)
    x = -snap(total / 2)
    positions = []
    for width in widths:
        positions.append(x)
        x = snap(x + width + gap)
    return positions


def strip_to_track(cell, middle, track, activ_y):
    """A source or drain strip at x = middle, run down from the Activ to a Metal2 track."""
    extension = Rect(middle - STRIP_WIDTH / 2, track.y0, middle + STRIP_WIDTH / 2, activ_y)
    rect(cell, "Metal1", extension)
    via(cell, Rect(extension.x0, track.y0, extension.x1, track.y1), 1, margin_x=RULES["via_in_metal"])


def gate_stub(cell, middle, bar, track):
    """A gate bar taken up to a Metal2 track above it."""
    stub = Rect(middle - GATE_TAP / 2, bar.y0, middle + GATE_TAP / 2, track.y1)
    rect(cell, "Metal1", stub)
    via(cell, Rect(stub.x0, track.y0, stub.x1, track.y1), 1)


def tie_dummy(cell, drawn, origin_x, activ_y, bar, rail):
    """Short a dummy's strips and gate together and to the rail on its side of x = 0."""
    block = Rect(origin_x + drawn.strips[0].x0, activ_y, origin_x + drawn.strips[-1].x1, bar.y1)
    rect(cell, "Metal1", block)
    tie_y1 = activ_y + min(1.0, drawn.height)
    if block.cx < 0:
        rect(cell, "Metal1", Rect(rail.x0, activ_y, block.x1, tie_y1))
    else:
        rect(cell, "Metal1", Rect(block.x0, activ_y, -rail.x0, tie_y1))
    return block


DUMMY = "dummy"


@dataclass
class Row:
    """Units of one row, left to right, with a dummy at each end where there are dummies."""

    kinds: list
    drawn: list
    positions: list

    @property
    def left(self):
        return self.positions[0]

    @property
    def right(self):
        return self.positions[-1] + self.drawn[-1].width

    @property
    def unit(self):
        return next(drawn for kind, drawn in zip(self.kinds, self.drawn) if kind != DUMMY)


def unit_row(layout, device, finger_w, length, fingers, dummies, order, gap):
    unit = row_unit(layout, device, finger_w, length, fingers)
    kinds = list(order)
    drawn = [unit] * len(kinds)
    if dummies:
        dummy = row_unit(layout, device, finger_w, length, dummies)
        kinds = [DUMMY] + kinds + [DUMMY]
        drawn = [dummy] + drawn + [dummy]
    return Row(kinds, drawn, row_positions([unit.width for unit in drawn], gap))


def place_row(cell, row, activ_y):
    """Place every unit with its Activ bottom at activ_y and draw its gate bar.

    Yields (kind, unit, left edge, placement x, gate bar) for each.
    """
    for kind, drawn, x0 in zip(row.kinds, row.drawn, row.positions):
        origin_x = x0 - drawn.activ.x0
        origin_y = activ_y - drawn.activ.y0
        place(cell, drawn.cell, origin_x, origin_y)
        yield kind, drawn, x0, origin_x, gate_bar(cell, drawn, origin_x, origin_y)
