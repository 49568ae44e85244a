import math

import klayout.db as db
import pytest

from cusp_cells.layouts.devices import mos_unit
from cusp_cells.layouts.draw import Rect, label, layer, new_layout, nm, place, rect, snap

STEP = 0.005


@pytest.mark.parametrize("value, units", [
    (0.0025, 5), (-0.0025, 0), (0.0125, 15), (-0.0125, -10), (-0.7775, -775), (0.7075, 710),
    (0.00249, 0), (0.00251, 5), (-0.00249, 0), (-0.00251, -5), (0.0025 - 1e-12, 5), (-0.0025 - 1e-12, 0),
    (1.2, 1200), (-1.2, -1200),
])
def test_halves_go_up(value, units):
    assert nm(value) == units


def test_snap_takes_a_nearest_grid_point():
    for index in range(-2000, 2001):
        value = index * 0.0013
        assert nm(value) % 5 == 0
        assert abs(snap(value) - value) <= STEP / 2 + 1e-9


@pytest.mark.parametrize("value, error", [
    (float("nan"), ValueError), (float("inf"), OverflowError), ("0.5", TypeError), (None, TypeError),
])
def test_garbled_coordinate_is_refused(value, error):
    with pytest.raises(error):
        nm(value)


def test_offset_on_grid_moves_every_value_alike():
    shifts = [index * STEP for index in range(-400, 401, 7)]
    for index in range(-3000, 3001):
        value = index * 0.0005
        for shift in shifts:
            assert nm(value + shift) == nm(value) + nm(shift), (value, shift)


def test_label_drawn_from_a_half_step_origin_stays_on_its_strip():
    layout = new_layout()
    top = layout.create_cell("top")
    unit = mos_unit(layout, "nmos", 2.0, 0.875, 1)
    x = -unit.activ.cx
    assert abs(x / STEP - math.floor(x / STEP) - 0.5) < 1e-6
    place(top, unit.cell, x, 0.0)
    for index, strip in enumerate(unit.strips):
        label(top, f"p{index}", "Metal1", strip.moved(x, 0.0))
    pins = db.Region(top.shapes(layer(layout, "Metal1.pin")))
    metal = db.Region(top.begin_shapes_rec(layer(layout, "Metal1")))
    assert pins.count() == 2
    assert (pins - metal).is_empty()


@pytest.mark.parametrize("width", [0.16, 0.165])
def test_rect_keeps_its_width_at_a_half_step(width):
    layout = new_layout()
    top = layout.create_cell("top")
    for index in range(-20, 21):
        offset = index * STEP + STEP / 2
        rect(top, "Metal1", Rect(offset, 2.0 * index, offset + width, 2.0 * index + 1.0))
    widths = {polygon.bbox().width() for polygon in db.Region(top.shapes(layer(layout, "Metal1"))).each()}
    assert widths == {nm(width)}
