import klayout.db as db
import pytest

from cusp_cells import MimParams, MirrorParams, PairParams, QuadParams, current_mirror, diff_pair, lo_quad, mim_array
from cusp_cells.kit import LAYERS
from cusp_cells.layouts.devices import mos_unit, row_unit
from cusp_cells.layouts.draw import new_layout
from cusp_cells.params import DUMMIES_MAX, SizeError

MIN_AREA = 0.09


def drawn(cell, tmp_path):
    path = cell.write_gds(tmp_path / f"{cell.name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def shapes(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    return shapes


def areas(region):
    return [polygon.area() * 1e-6 for polygon in region.each()]


NARROW = [
    lambda w: diff_pair(PairParams("nmos", w, 0.13, 4, 1), f"narrow_pair_{round(w * 100)}"),
    lambda w: current_mirror(MirrorParams("pmos", w, 0.13, (1, 1, 1), 1, 1), f"narrow_mirror_{round(w * 100)}"),
    lambda w: lo_quad(QuadParams(w, 0.13, 4, 0), f"narrow_quad_{round(w * 100)}"),
]


@pytest.mark.parametrize("finger_w", [0.15, 0.29])
@pytest.mark.parametrize("make", NARROW, ids=["pair", "mirror", "quad"])
def test_narrow_gates_reach_their_bars(make, finger_w, tmp_path):
    shapes = drawn(make(finger_w), tmp_path)
    poly = shapes("GatPoly")
    contacted = poly.interacting(shapes("Cont"))
    assert poly.count() == contacted.count() > 0
    assert min(areas(poly)) >= MIN_AREA
    assert min(areas(shapes("Metal1"))) >= MIN_AREA


def test_kit_outline_kept_from_0_3_um():
    layout = new_layout()
    kit = mos_unit(layout, "nmos", 0.3, 0.13, 2)
    assert row_unit(layout, "nmos", 0.3, 0.13, 2).cell.name == kit.cell.name


def test_narrow_unit_has_the_wide_outline():
    layout = new_layout()
    unit = row_unit(layout, "nmos", 0.15, 0.13, 2)
    assert all(abs(finger.y1 - (unit.activ.y1 + 0.18)) < 1e-6 for finger in unit.fingers)
    assert all(abs(strip.y1 - unit.activ.y1) < 1e-6 and abs(strip.y0 - unit.activ.y0) < 1e-6
               for strip in unit.strips)


def test_dummies_up_to_the_maximum():
    assert PairParams("nmos", 1.0, 0.13, 4, DUMMIES_MAX).dummies_per_end == DUMMIES_MAX
    for make in (lambda count: PairParams("nmos", 1.0, 0.13, 4, count),
                 lambda count: MirrorParams("nmos", 1.0, 0.13, (1, 1), count),
                 lambda count: QuadParams(1.0, 0.13, 4, count)):
        with pytest.raises(SizeError, match=f"over the generator maximum of {DUMMIES_MAX}"):
            make(DUMMIES_MAX + 1)
    with pytest.raises(SizeError, match="over the generator maximum"):
        PairParams("nmos", 1.0, 0.13, 4, 1000)


def test_smallest_mim_buses_keep_their_space(tmp_path):
    shapes = drawn(mim_array(MimParams(6.18, 2, 2, (("a", "b"), ("b", "a")), 1), "smallest_mim"), tmp_path)
    assert shapes("TopMetal2").space_check(2000).is_empty()
