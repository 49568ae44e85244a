import re

import klayout.db as db
import pytest

from cusp_cells import design
from cusp_cells.build import write_gds, write_spice
from cusp_cells.cells import CELLS, SIZE_PROBES, ProbeParams
from cusp_cells.checks.guard_ring import check_file
from cusp_cells.kit import LAYERS
from cusp_cells.params import SizeError


PORTS = {
    "diff_pair_n": ["gp", "gn", "dp", "dn", "s", "vss"],
    "diff_pair_p": ["gp", "gn", "dp", "dn", "s", "vdd"],
    "current_mirror": ["ref", "out1", "out2", "out3", "out4", "vdd"],
    "lo_quad": ["sp", "sn", "lop", "lon", "ifp", "ifn", "vss"],
    "guard_ring": ["d", "g", "s", "vss"],
    "mim_array": ["tp", "tn", "bp", "bn", "vss"],
    "size_guard_ring_long": ["d", "g", "s", "vss"],
    "size_guard_ring_fingers": ["d", "g", "s", "vss"],
    "size_guard_ring_pmos": ["d", "g", "s", "vdd"],
}


def subcircuits(text):
    """Name to (ports, instance lines) of every .SUBCKT in a netlist."""
    found = {}
    joined = re.sub(r"\n\+", " ", text)
    for match in re.finditer(r"^\.SUBCKT (\S+)(.*?)^\.ENDS", joined, re.M | re.S):
        lines = [line.strip() for line in match.group(2).splitlines() if line.strip()]
        ports = lines[0].split()
        devices = [line for line in lines[1:] if not line.startswith("*")]
        found[match.group(1)] = (ports, devices)
    return found


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    return {name: subcircuits(write_spice(name, folder).read_text()) for name in CELLS}


@pytest.mark.parametrize("name", list(PORTS))
def test_netlist_ports(netlists, name):
    assert netlists[name][name][0] == PORTS[name]


@pytest.mark.parametrize("name, params", [("diff_pair_n", design.TRANSCONDUCTOR), ("diff_pair_p", design.BLEEDER)])
def test_pair_devices(netlists, name, params):
    core = netlists[name][f"{name}_core"]
    assert core[0] == ["gp", "gn", "dp", "dn", "s", "b"]
    assert len(core[1]) == 2
    for line in core[1]:
        assert params.model in line
        assert f"w='{params.width:g}u'" in line
        assert f"ng='{params.fingers_per_side}'" in line


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    drawn = {}
    for name in [name for name in CELLS if CELLS[name].layout]:
        layout = db.Layout()
        layout.read(str(write_gds(name, folder)))
        drawn[name] = layout
    return drawn


def labels(layout, cell):
    found = set()
    for (number, datatype) in (LAYERS[name] for name in LAYERS if name.endswith(".text")):
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


@pytest.mark.parametrize("name", list(PORTS))
def test_ports_labelled_in_top_cell(layouts, name):
    layout = layouts[name]
    top = layout.top_cell()
    assert top.name == name
    assert labels(layout, top) == set(PORTS[name])


@pytest.mark.parametrize("name, kind", [("diff_pair_n", "p"), ("diff_pair_p", "n"), ("current_mirror", "n"), ("lo_quad", "p"),
                                        ("guard_ring", "p")])
def test_ring_is_closed(layouts, name, kind):
    layout = layouts[name]
    ring = layout.cell(f"{name}_ring")
    activ = db.Region(ring.shapes(layout.find_layer(*LAYERS["Activ"]))).merged()
    metal = db.Region(ring.shapes(layout.find_layer(*LAYERS["Metal1"]))).merged()
    for region in (activ, metal):
        polygons = list(region.each())
        assert len(polygons) == 1
        assert polygons[0].holes() == 1
    implant = "pSD" if kind == "p" else "NWell"
    assert not db.Region(ring.shapes(layout.find_layer(*LAYERS[implant]))).is_empty()


@pytest.mark.parametrize("name", ["diff_pair_n", "diff_pair_p"])
def test_pair_halves_are_turned_copies(layouts, name):
    layout = layouts[name]
    core = layout.cell(f"{name}_core")
    instances = list(core.each_inst())
    assert len(instances) == 2
    turns = sorted(instance.trans.rot for instance in instances)
    assert turns == [0, 2]
    assert all(instance.trans.disp == db.Vector(0, 0) for instance in instances)
    assert instances[0].cell_index == instances[1].cell_index


def test_mirror_devices(netlists):
    core = netlists["current_mirror"]["current_mirror_core"]
    assert core[0] == ["ref", "out1", "out2", "out3", "out4", "s"]
    sizes = {line.split()[0]: line for line in core[1]}
    assert set(sizes) == {"xmref", "xmout1", "xmout2", "xmout3", "xmout4"}
    assert "ref ref s s" in sizes["xmref"]
    assert "w='80u'" in sizes["xmout2"] and "ng='10'" in sizes["xmout2"]


def test_quad_devices(netlists):
    core = netlists["lo_quad"]["lo_quad_core"]
    assert core[0] == ["sp", "sn", "lop", "lon", "ifp", "ifn", "b"]
    lines = {line.split()[0]: line.split()[1:5] for line in core[1]}
    assert lines == {
        "xms1": ["ifp", "lop", "sp", "b"],
        "xms2": ["ifn", "lon", "sp", "b"],
        "xms3": ["ifp", "lon", "sn", "b"],
        "xms4": ["ifn", "lop", "sn", "b"],
    }


KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}


def test_mixer_ports_and_devices(netlists):
    circuits = netlists["gilbert_mixer"]
    assert circuits["gilbert_mixer"][0] == ["vdd", "vss", "en", "rfp", "rfn", "lop", "lon", "ifp", "ifn"]
    for name, (ports, lines) in circuits.items():
        for line in lines:
            words = line.split()
            assert words[0].startswith("x"), f"{name}: {line} is not an instance"
            model = next(word for word in words[1:] if "=" not in word and word not in ports
                         and (word in KIT_DEVICES or word in circuits))
            assert model in KIT_DEVICES or model in circuits
            if model in circuits:
                assert not any(word.startswith("m=") for word in words), f"{name}: m= on {line}"


# guard-ring probes of other sizes and types

@pytest.fixture(scope="module")
def probe_views(tmp_path_factory):
    """Netlist and layout of every probe case, built by name as a cell of the library would be."""
    folder = tmp_path_factory.mktemp("probes")
    return folder, {name: (write_spice(name, folder), write_gds(name, folder)) for name in SIZE_PROBES}


def reached(layout, top, port):
    """Metal1 that the port's label reaches through Via1 and Metal2, merged."""
    shapes = {name: db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).merged()
              for name in ("Metal1", "Via1", "Metal2")}
    found = {name: db.Region() for name in shapes}
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is not None:
            found[metal] = shapes[metal].interacting(db.Texts(top.shapes(index)).with_text(port, False))
    size = -1
    while size != sum(region.count() for region in found.values()):
        size = sum(region.count() for region in found.values())
        found["Via1"] = shapes["Via1"].interacting(found["Metal1"] + found["Metal2"])
        found["Metal2"] = shapes["Metal2"].interacting(found["Metal2"] + found["Via1"])
        found["Metal1"] = shapes["Metal1"].interacting(found["Metal1"] + found["Via1"])
    return found["Metal1"]


@pytest.mark.parametrize("name", list(SIZE_PROBES))
def test_probe_netlist(probe_views, name):
    probe = SIZE_PROBES[name]
    circuits = subcircuits(probe_views[1][name][0].read_text())
    ports, lines = circuits[name]
    assert ports == ["d", "g", "s", probe.ring.supply]
    assert len(lines) == 1
    assert f"d g s {probe.ring.supply}" in lines[0]
    assert f"sg13_lv_{probe.device}" in lines[0]
    assert f"w='{probe.width:g}u'" in lines[0] and f"l='{probe.length:g}u'" in lines[0]
    assert f"ng='{probe.fingers}'" in lines[0]


@pytest.mark.parametrize("name", list(SIZE_PROBES))
def test_probe_layout(probe_views, name):
    probe = SIZE_PROBES[name]
    path = probe_views[1][name][1]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == name
    assert labels(layout, top) == {"d", "g", "s", probe.ring.supply}
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(*LAYERS[f"{metal}.pin"])
        if index is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[metal])))
        assert (db.Region(top.shapes(index)) - drawn).is_empty(), f"{metal}.pin off its metal"
    kind = probe.device.upper()
    ring = f"{'a p' if probe.device == 'nmos' else 'an n'} ring tied to {probe.ring.supply}"
    report = check_file(path)
    assert report.findings == []
    assert report.summary().endswith(f"1 {kind} region in {ring}")


@pytest.mark.parametrize("name", list(SIZE_PROBES))
def test_probe_strips_joined_by_net(probe_views, name):
    probe = SIZE_PROBES[name]
    layout = db.Layout()
    layout.read(str(probe_views[1][name][1]))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["Activ"])))
    gates = activ & db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["GatPoly"])))
    device = activ.interacting(gates)
    sources = reached(layout, top, "s")
    drains = reached(layout, top, "d")
    assert (sources & drains).is_empty()
    assert (sources & device).merged().count() == probe.fingers // 2 + 1
    assert (drains & device).merged().count() == (probe.fingers + 1) // 2


@pytest.mark.parametrize("fields, reason", [
    (dict(device="npn"), "device 'npn'"),
    (dict(fingers=0), "fingers must be a positive whole number"),
    (dict(fingers=2.0), "fingers must be a positive whole number"),
    (dict(fingers=True), "fingers must be a positive whole number"),
    (dict(fingers="2"), "fingers must be a positive whole number"),
    (dict(fingers=65), "fingers must be a positive whole number up to 64, not 65"),
    (dict(finger_w=float("nan")), "finger_w must be finite, not nan"),
    (dict(finger_w=16.005), "finger width 16.005 um is over the generator maximum of 16 um"),
    (dict(length=float("inf")), "length must be finite, not inf"),
    (dict(length=10.005), "length 10.005 um is over the generator maximum of 10 um"),
    (dict(length=0.125), "length 0.125 um is under"),
    (dict(finger_w=0.302), "off the 5 nm grid"),
])
def test_probe_refused(fields, reason):
    with pytest.raises(SizeError, match=re.escape(reason)):
        ProbeParams(**fields)


def test_probe_maxima_accepted():
    assert ProbeParams(finger_w=16.0, length=10.0, fingers=64).width == 1024.0


@pytest.mark.parametrize("device, kind, supply", [("nmos", "p", "vss"), ("pmos", "n", "vdd")])
def test_probe_ring_follows_device(device, kind, supply):
    ring = ProbeParams(device=device).ring
    assert (ring.kind, ring.supply) == (kind, supply)
