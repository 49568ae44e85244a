import klayout.db as db
import pytest

from cusp_cells import design
from cusp_cells.build import write_gds, write_spice
from cusp_cells.kit import RULES
from cusp_cells.layouts.draw import layer, new_layout
from cusp_cells.layouts.mim import mim_array, mim_unit
from cusp_cells.cells import SIZE_CELLS
from cusp_cells.params import MIM_GAP, MIM_SIDE_MAX, MimParams, top_buses, top_plate_width
from tests.test_views import subcircuits
from tests.wide_metal import wide_spacing_errors

INTERLEAVED = MimParams(unit_side=6.5, rows=4, columns=4, assignment=("pnnp", "nppn", "pnnp", "nppn"))
DUMMY_COLUMN = MimParams(unit_side=6.5, rows=4, columns=5, assignment=("pp.nn",) * 4)
SPLITS = [
    design.COUPLING,
    DUMMY_COLUMN,
    MimParams(unit_side=9.0, rows=3, columns=2, assignment=("pn",) * 3, dummy_rings=2),
    MimParams(unit_side=12.0, rows=2, columns=6, assignment=("nn..pp", "n....p")),
]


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


def differing_layers(cell, trans):
    """Layers on which the cell and its image under trans differ."""
    layout = cell.layout()
    differing = []
    for index in layout.layer_indexes():
        drawn = db.Region(cell.begin_shapes_rec(index))
        if not (drawn ^ drawn.transformed(trans)).is_empty():
            differing.append(layout.get_info(index).to_s())
    return differing


def mirror_axis(cell):
    box = cell.bbox()
    return db.Trans(db.Trans.M90, box.left + box.right, 0), (box.left + box.right) / 2


def test_split_halves_are_mirror_images(built):
    layout, _ = built
    core = layout.cell("mim_array_core")
    assert design.COUPLING.split
    assert differing_layers(core, mirror_axis(core)[0]) == []


def test_interleaved_halves_are_turned_copies():
    layout = new_layout()
    core = mim_array(layout, INTERLEAVED).cell
    box = core.bbox()
    assert differing_layers(core, db.Trans(2, False, box.left + box.right, box.bottom + box.top)) == []


@pytest.mark.parametrize("params", SPLITS)
def test_shield_parts_the_halves(params):
    """On the bus layers only the shield crosses the axis, and it keeps the bus spacing from either half."""
    layout = new_layout()
    block = mim_array(layout, params)
    core = block.cell
    mirror, axis = mirror_axis(core)
    assert differing_layers(core, mirror) == []

    top_bars = [block.ports[params.top_port(group)][1] for group in params.groups]
    bottom_bars = [block.ports[params.bottom_port(group)][1] for group in params.groups]
    for bars in (top_bars, bottom_bars):
        assert bars[0].x1 * 1000 < axis < bars[1].x0 * 1000
        assert bars[0].y0 == bars[1].y0

    shields = {}
    for name, space in (("TopMetal2", RULES["tm2_space"]), ("Metal4", RULES["mx_space"])):
        drawn = db.Region(core.begin_shapes_rec(layer(layout, name))).merged()
        crossing = [polygon for polygon in drawn.each() if polygon.bbox().left < axis < polygon.bbox().right]
        assert len(crossing) == 1, name
        shields[name] = crossing[0].bbox()
        sides = [polygon.bbox() for polygon in drawn.each() if polygon.bbox() != shields[name]]
        assert all(side.right <= shields[name].left - space * 1000 or side.left >= shields[name].right + space * 1000
                   for side in sides), name
    assert shields["TopMetal2"].top == round(top_bars[0].y1 * 1000)
    assert shields["Metal4"].bottom == round(bottom_bars[0].y0 * 1000)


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


# arrays with TopMetal2 buses 5 um wide or wider, two of them split or with three groups, and the MiM size-corner
# cells
WIDE = [
    design.IF_FILTER,
    MimParams(unit_side=20.0, rows=2, columns=2, assignment=("ab", "ba")),
    MimParams(unit_side=40.0, rows=3, columns=3, assignment=("aba", "ccc", "aba")),
    MimParams(unit_side=30.0, rows=2, columns=2, assignment=("pn", "pn")),
] + [cell.params for cell in SIZE_CELLS if isinstance(cell.params, MimParams)]


@pytest.mark.parametrize("params", WIDE, ids=lambda params: f"s{params.unit_side:g}_{params.rows}x{params.columns}")
def test_topmetal2_keeps_the_space_beside_wide_buses(params):
    layout = new_layout()
    cell = mim_array(layout, params).cell
    assert wide_spacing_errors(layout, cell) == []
    width, _ = top_buses(params.unit_side, len(params.groups))
    drawn = db.Region(cell.begin_shapes_rec(layer(layout, "TopMetal2"))).merged()
    widths = {min(box.width(), box.height()) for box in (polygon.bbox() for polygon in drawn.each())}
    shield = {round(RULES["tm2_width"] * 1000)} if params.split else set()
    assert widths - shield == {round(width * 1000)}


@pytest.mark.parametrize("count", [2, 3, 4])
def test_buses_wider_than_5_um_keep_5_um(count):
    """Over every unit side on a 0.05 um step, buses are at most 5 um wide or 5 um apart, and both within a column
    and to the next column's the space is kept."""
    side = RULES["mim_side_min"]
    while side <= MIM_SIDE_MAX:
        width, space = top_buses(side, count)
        if width >= RULES["tm2_width"]:
            assert width <= RULES["tm2_wide_width"] or space == RULES["tm2_wide_space"], side
            taken = count * width + (count - 1) * space
            assert taken <= top_plate_width(side) + 1e-9, side
            assert side + MIM_GAP - taken >= space - 1e-9, side
        side = round(side + 0.05, 2)


def test_wide_buses_only_where_they_hold_more_cuts():
    assert top_buses(18.0, 2) == (5.0, RULES["tm2_space"])
    assert top_buses(20.0, 2) == (6.05, RULES["tm2_wide_space"])
    assert top_buses(MIM_SIDE_MAX, 2) == (21.05, RULES["tm2_wide_space"])
