import klayout.db as db
import pytest

from cusp_cells import design
from cusp_cells.build import write_gds, write_spice
from cusp_cells.layouts.draw import new_layout
from cusp_cells.layouts.mim import mim_array, mim_unit
from cusp_cells.params import MimParams, top_plate_width
from tests.test_views import subcircuits


@pytest.mark.parametrize("side", [6.18, 9.0, 12.35, 20.0])
def test_plate_width_agrees_with_the_pcell(side):
    unit = mim_unit(new_layout(), side)
    assert unit.mim.width == pytest.approx(side)
    assert unit.top.width == pytest.approx(top_plate_width(side))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    layout = db.Layout()
    layout.read(str(write_gds("mim_array", folder)))
    return layout, subcircuits(write_spice("mim_array", folder).read_text())


def test_halves_are_turned_copies(built):
    layout, _ = built
    core = layout.cell("mim_array_core")
    box = core.bbox()
    turn = db.Trans(2, False, box.left + box.right, box.bottom + box.top)
    for index in layout.layer_indexes():
        drawn = db.Region(core.begin_shapes_rec(index))
        assert (drawn ^ drawn.transformed(turn)).is_empty(), layout.get_info(index)


def test_units_and_dummies(built):
    layout, _ = built
    core = layout.cell("mim_array_core")
    mim = db.Region(core.begin_shapes_rec(layout.find_layer(36, 0)))
    assert mim.count() == 36
    side = round(design.COUPLING.unit_side * 1000)
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in mim.each())} == {(side, side)}


def test_schematic_holds_the_active_units(built):
    _, netlists = built
    ports, devices = netlists["mim_array_core"]
    assert ports == design.COUPLING.ports
    lines = [" ".join(line.split()) for line in devices if "cap_cmim" in line]
    assert len(lines) == 16
    assert sum(" tp bp cap_cmim " in line for line in lines) == 8
    assert sum(" tn bn cap_cmim " in line for line in lines) == 8
    side = f"{design.COUPLING.unit_side:g}u"
    assert all(f"w='{side}' l='{side}'" in line for line in lines)


def test_three_groups_are_routed():
    params = MimParams(unit_side=10.0, rows=3, columns=3, assignment=("aba", "ccc", "aba"), dummy_rings=2)
    block = mim_array(new_layout(), params)
    assert sorted(block.ports) == sorted(params.ports)
    metals = {port: metal for port, (metal, _) in block.ports.items()}
    assert metals == {"ta": "TopMetal1", "tb": "TopMetal1", "tc": "TopMetal1", "ba": "Metal5", "bb": "Metal5",
                      "bc": "Metal5", "vss": "Metal5"}
