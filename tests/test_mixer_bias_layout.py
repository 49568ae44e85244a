import dataclasses

import klayout.db as db
import pytest

from cusp_cells import design
from cusp_cells.checks.guard_ring import check_file
from cusp_cells.kit import LAYERS
from cusp_cells.layouts import bias
from cusp_cells.layouts.draw import Rect, label, new_layout, place
from cusp_cells.schematics.mixer import BIAS_PORTS, bias_block, bias_devices, gilbert_mixer

CORE = {"mnr", "mnr2", "mbr", "mcr_p", "mcr_n", "rbnp", "rbnn", "rbpp", "rbpn", "rblp", "rbln", "cn", "cp", "cl",
        "mn1", "mb1", "ms", "rlp", "rln", "cf"}
UPPER_LAYERS = ("Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "MIM", "Vmim")


def drawn(params=design.MIXER):
    layout = new_layout()
    return layout, bias.bias_block(layout, params, name="bias_test")


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def block():
    return drawn()


def test_table_is_the_mixer_without_its_core():
    mixer = set(gilbert_mixer().instances)
    names = [device.name for device in bias_devices()]
    assert len(names) == len(set(names))
    assert set(names) == mixer - CORE
    module = bias_block()
    assert list(module.ports) == list(BIAS_PORTS)
    assert list(module.instances) == names


def test_every_port_once_at_left_edge(block):
    layout, drawn_block = block
    box = drawn_block.bbox()
    assert set(drawn_block.ports) == set(BIAS_PORTS)
    for net, (metal, area) in drawn_block.ports.items():
        assert metal in ("Metal2", "Metal3")
        assert area.x0 == pytest.approx(box.x0)
        assert area.height >= (2.0 if net in ("vdd", "vss") else 0.5) - 1e-9
        assert not (region(layout, drawn_block.cell, metal) & db.Region(area.box())).is_empty()


def test_ports_apart(block):
    _, drawn_block = block
    spans = sorted((area.y0, area.y1, net) for net, (_, area) in drawn_block.ports.items())
    for (_, top, lower), (bottom, _, upper) in zip(spans, spans[1:]):
        assert bottom > top, f"{lower} and {upper} overlap"


def test_left_edge_clear_but_for_ports(block):
    layout, drawn_block = block
    box = drawn_block.bbox()
    edge = db.Region(Rect(box.x0, box.y0, box.x0 + 1.0, box.y1).box())
    ports = db.Region()
    for _, area in drawn_block.ports.values():
        ports.insert(area.box())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(drawn_block.cell.begin_shapes_rec(index)) & edge
        if (info.layer, info.datatype) == LAYERS["Metal2"]:
            shapes -= ports
        assert shapes.is_empty(), f"layer {info} reaches the left edge"
    assert (region(layout, drawn_block.cell, "Metal2") & edge).count() == len(BIAS_PORTS)


def test_no_metal_above_metal3_without_the_kick_capacitor():
    layout, drawn_block = drawn(dataclasses.replace(design.MIXER, kick_side=None))
    for name in UPPER_LAYERS:
        assert region(layout, drawn_block.cell, name).is_empty(), name


def test_upper_metals_only_at_the_kick_capacitor(block):
    """Metal4 to TopMetal1 lie in the band of the kick capacitor's plates, and nothing is drawn on TopMetal2, where
    the mixer runs its supply straps over the block."""
    layout, drawn_block = block
    mim = region(layout, drawn_block.cell, "MIM")
    assert mim.count() == 1
    plate = region(layout, drawn_block.cell, "Metal5").bbox()
    band = db.Region(db.Box(drawn_block.cell.bbox().left, plate.bottom, mim.bbox().right + 600, plate.top))
    for name in UPPER_LAYERS:
        shapes = region(layout, drawn_block.cell, name)
        if name in ("TopVia2", "TopMetal2"):
            assert shapes.is_empty(), name
        else:
            assert not shapes.is_empty(), name
            assert (shapes - band).is_empty(), name


def test_kick_capacitor_is_the_size_asked_for():
    for side in (12.0, 15.0):
        layout, drawn_block = drawn(dataclasses.replace(design.MIXER, kick_side=side))
        mim = region(layout, drawn_block.cell, "MIM").bbox()
        assert (round(mim.width() * layout.dbu, 3), round(mim.height() * layout.dbu, 3)) == (side, side)


def test_kick_capacitor_needs_the_trunks_to_overlap():
    layout = new_layout()
    cell = layout.create_cell("kick_test")
    device = next(device for device in bias_devices() if device.name == "ckick")
    trunks = {"pref": Rect(10.0, 0, 10.5, 0), "enb": Rect(11.0, 0, 11.5, 0)}
    with pytest.raises(ValueError, match="overlap by 2.00 um"):
        bias.kick_capacitor(cell, device, trunks, {"pref": (0.0, 12.0), "enb": (10.0, 30.0)}, 20.0)
    # the same trunks the other way round
    with pytest.raises(ValueError, match="overlap by 2.00 um"):
        bias.kick_capacitor(cell, device, trunks, {"enb": (0.0, 12.0), "pref": (10.0, 30.0)}, 20.0)
    bias.kick_capacitor(cell, device, trunks, {"pref": (0.0, 30.0), "enb": (0.0, 30.0)}, 20.0)


def test_kick_capacitor_is_drawn_square_only():
    device = next(device for device in bias_devices() if device.name == "ckick")
    oblong = dataclasses.replace(device, size=(15.0, 12.0))
    layout = new_layout()
    trunks = {"pref": Rect(10.0, 0, 10.5, 0), "enb": Rect(11.0, 0, 11.5, 0)}
    with pytest.raises(ValueError, match="drawn square"):
        bias.kick_capacitor(layout.create_cell("kick_test"), oblong, trunks, {"pref": (0.0, 30.0), "enb": (0.0, 30.0)},
                            20.0)


def test_rows_refuse_a_capacitor_with_other_terminals():
    devices = {device.name: device for device in bias_devices()}
    devices["ckick"] = dataclasses.replace(devices["ckick"], connections=dict(p="pref", n="enb", b="vss"))
    with pytest.raises(ValueError, match="not p and n"):
        bias.check_rows(devices)


def activ_heights(layout, cell):
    gates = region(layout, cell, "Activ") & region(layout, cell, "GatPoly")
    devices = region(layout, cell, "Activ").interacting(gates)
    return sorted(round(polygon.bbox().height() * layout.dbu, 3) for polygon in devices.each())


def test_drawn_from_params(block):
    layout, default = block
    wider = dataclasses.replace(design.MIXER, cascode=(6.0, 0.13, 1))
    wider_layout, wider_block = drawn(wider)
    before = activ_heights(layout, default.cell)
    after = activ_heights(wider_layout, wider_block.cell)
    assert (before.count(6.0), after.count(6.0)) == (0, 1)
    assert after.count(4.0) == before.count(4.0) - 1
    assert next(device for device in bias_devices(wider) if device.name == "mcn").size == (6.0, 0.13, 1)


def test_rings_pass_on_test_cell(tmp_path):
    layout, drawn_block = drawn()
    top = layout.create_cell("bias_test_top")
    place(top, drawn_block.cell)
    for net, (metal, area) in drawn_block.ports.items():
        label(top, net, metal, area)
    path = tmp_path / "bias_test_top.gds"
    layout.write(str(path))
    report = check_file(path)
    assert report.findings == []
    mirror_units = sum(design.BIAS_MIRROR.ratios) * 2 + 2 * design.BIAS_MIRROR.dummies_per_end
    kinds = [row.kind for row in bias_devices()]
    assert report.devices == {"NMOS": kinds.count("nmos"), "PMOS": kinds.count("pmos") + mirror_units}


@pytest.mark.parametrize("change, reason", [
    (lambda rows: rows[:-1], r"missing \['mirror'\]"),
    (lambda rows: rows + (("nmos", ("mextra",)),), r"unknown \['mextra'\]"),
    (lambda rows: rows + (("nmos", ("men_n",)),), r"placed twice \['men_n'\]"),
    (lambda rows: (("pmos", rows[0][1]),) + rows[1:], "mlo_dn1 is nmos but sits in a pmos row"),
])
def test_rows_must_match_table(monkeypatch, change, reason):
    monkeypatch.setattr(bias, "ROWS", change(bias.ROWS))
    with pytest.raises(ValueError, match=reason):
        drawn()
