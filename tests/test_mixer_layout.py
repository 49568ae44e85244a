from dataclasses import replace

import klayout.db as db
import pytest

from cusp_cells import build, cells, design
from cusp_cells.kit import LAYERS
from cusp_cells.layouts import mixer
from cusp_cells.layouts.draw import new_layout
from cusp_cells.params import SizeError
from cusp_cells.schematics.mixer import PORTS
from tests.wide_metal import wide_spacing_errors

TEXT_LAYERS = [name for name in LAYERS if name.endswith(".text")]
# the supplies are labelled a second time on their TopMetal2 straps, which a router reaches from above
LABELS = {
    "rfp": ["Metal5"], "rfn": ["Metal5"], "lop": ["Metal5"], "lon": ["Metal5"],
    "en": ["Metal2"], "ifp": ["Metal3"], "ifn": ["Metal3"],
    "vdd": ["Metal2", "TopMetal2"], "vss": ["Metal2", "TopMetal2"],
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = build.write_gds("gilbert_mixer", tmp_path_factory.mktemp("mixer"))
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_topmetal2_keeps_the_space_beside_wide_lines(drawn):
    assert wide_spacing_errors(drawn) == []


def shapes(layout, name, recursive=True):
    index = layout.find_layer(*LAYERS[name])
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(index) if recursive else top.shapes(index))


def supply_replicas(layout):
    """mnr, mnr2 and mbr sit on the bias side of the pairs, on their supply tracks, and have no mirror image; their
    drains and gates rise to rails above them that run to the bias side."""
    areas = db.Region()
    reach = round(5.0 / layout.dbu)
    for instance in layout.top_cell().each_inst():
        if instance.cell.name.endswith(("_mnr_ring", "_mnr2_ring", "_mbr_ring")):
            box = instance.bbox()
            areas.insert(db.Box(box.left, box.bottom, box.right + 4 * reach, box.top + reach))
    return areas


def column(layout):
    """The core column out to its gate lanes, short of the VDD lane and the trunks beside the bias block, but the
    supply replicas and their mirror image."""
    limit = db.DBox(-mixer.EDGE * 10, -1e4, 25.35 + mixer.GATE_LANE + 1.0, 1e4)
    box = db.Box.from_dbox(limit.transformed(db.DCplxTrans(1 / layout.dbu)))
    box = db.Box(-box.right, box.bottom, box.right, box.top)
    aside = supply_replicas(layout) + vdd_feed(layout)
    return db.Region(box) - aside - aside.transformed(db.Trans(db.Trans.M90))


def vdd_feed(layout):
    """The loads' VDD tap steps up to the VDD lane on the bias side, at the height of the vdd pin."""
    index = layout.find_layer(*LAYERS["Metal2.text"])
    pins = [shape.text for shape in layout.top_cell().shapes(index).each() if shape.is_text()]
    (pin,) = [text for text in pins if text.string == "vdd"]
    half = round(mixer.STRAP / 2 / layout.dbu)
    return db.Region(db.Box(0, pin.y - half, round(100 / layout.dbu), pin.y + half))


def test_every_port_labelled_in_the_top_cell(drawn):
    top = drawn.top_cell()
    found = {}
    for name in TEXT_LAYERS:
        index = drawn.find_layer(*LAYERS[name])
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.setdefault(shape.text.string, []).append(name.removesuffix(".text"))
    assert sorted(LABELS) == sorted(PORTS)
    assert {port: sorted(metals) for port, metals in found.items()} == LABELS


@pytest.mark.parametrize("name", ["Activ", "GatPoly", "MIM"])
def test_column_devices_are_mirror_symmetric(drawn, name):
    core = shapes(drawn, name) & column(drawn)
    image = core.transformed(db.Trans(db.Trans.M90))
    assert not core.is_empty()
    assert (core ^ image).is_empty(), (core ^ image).bbox()


def inside_rings(layout):
    """The areas of the ringed primitives, whose own wiring is turned by half a turn rather than mirrored."""
    areas = db.Region()
    for instance in layout.top_cell().each_inst():
        if instance.cell.name.endswith(("_transconductor", "_bleeder", "_quad")):
            areas.insert(instance.bbox())
    return areas


# the Metal2 rails run to the bias block on one side, so only the other layers of the routes are mirrored
@pytest.mark.parametrize("name", ["Metal3", "Metal4", "Metal5", "TopMetal1"])
def test_column_routes_are_mirror_symmetric(drawn, name):
    core = (shapes(drawn, name, recursive=False) & column(drawn)) - inside_rings(drawn)
    image = core.transformed(db.Trans(db.Trans.M90))
    assert not core.is_empty()
    assert (core ^ image).is_empty(), (core ^ image).bbox()


def test_gates_and_resistors_mirror_symmetric(drawn):
    gates = shapes(drawn, "Activ") & shapes(drawn, "GatPoly") & column(drawn)
    image = gates.transformed(db.Trans(db.Trans.M90))
    params = design.MIXER
    pairs = sum(2 * pair.fingers_per_side + 4 * pair.dummies_per_end for pair in (params.transconductor, params.bleeder))
    quad = 4 * params.quad.fingers_per_switch + 4 * params.quad.dummies_per_end
    assert gates.count() == pairs + quad + 2 * params.switch_replica[2]
    assert (gates ^ image).is_empty()


def load_bodies(params):
    layout = new_layout()
    block = mixer.gilbert_mixer(layout, params)
    index = layout.find_layer(128, 0)
    bodies = db.Region(block.cell.begin_shapes_rec(index))
    return sorted(round(box.height() * layout.dbu, 3) for box in (polygon.bbox() for polygon in bodies.each()))


def test_sizes_follow_the_params():
    default = load_bodies(design.MIXER)
    longer = load_bodies(replace(design.MIXER, load_r=(2.0, 10.0)))
    assert default.count(8.6) == 2 and 10.0 not in default
    assert longer.count(10.0) == 2 and 8.6 not in longer


@pytest.mark.parametrize("change, words", [
    (dict(load_r=(30.0, 8.6)), "load resistor rlp spans"),
    (dict(transconductor=replace(design.TRANSCONDUCTOR, length=10.0)), "the transconductor mn1 in its ring"),
    (dict(quad=replace(design.LO_QUAD, fingers_per_switch=64)), "the LO quad in its ring"),
    (dict(bias_r=(0.5, 5.5)), "bias resistor rbnp of 5.5 um does not fit"),
    (dict(n_replica=(4.0, 0.13, 2)), "draws each replica .* with one finger, not 2"),
])
def test_undrawable_sizes_are_refused(change, words):
    with pytest.raises(SizeError, match=words):
        mixer.gilbert_mixer(new_layout(), replace(design.MIXER, **change))


def test_longest_bias_resistor_that_fits_is_drawn():
    mixer.gilbert_mixer(new_layout(), replace(design.MIXER, bias_r=(0.5, 5.0)))


def test_undrawable_sizes_write_no_view(tmp_path, monkeypatch):
    params = replace(design.MIXER, load_r=(30.0, 8.6))
    monkeypatch.setitem(cells.CELLS, "gilbert_mixer",
                        cells.Cell("gilbert_mixer", cells.PORTS, lambda: cells.mixer_schematic(params),
                                   lambda layout: mixer.gilbert_mixer(layout, params).cell))
    monkeypatch.setattr(build, "CELLS", cells.CELLS)
    for writer in (build.write_spice, build.write_gds):
        with pytest.raises(SizeError):
            writer("gilbert_mixer", tmp_path)
    assert list(tmp_path.iterdir()) == []
