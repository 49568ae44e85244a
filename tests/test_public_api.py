import re
import subprocess
import sys
from pathlib import Path

import hdl21 as h
import ihp_hdl21
import klayout.db as db
import pytest

import cusp_cells
import cusp_cells.cells
import cusp_cells.kit
from cusp_cells import MirrorParams, PairParams, RingParams, SizeError

ROOT = Path(__file__).resolve().parents[1]

SMALL = PairParams(device="nmos", finger_w=1.5, length=0.2, fingers_per_side=8)
LARGE = PairParams(device="nmos", finger_w=2.0, length=0.2, fingers_per_side=8)
MIRROR = MirrorParams(device="pmos", finger_w=2.0, length=0.5, ratios=(1, 3))


def test_functions_import_from_outside_the_project(tmp_path):
    script = tmp_path / "own_cells.py"
    script.write_text(
        "import cusp_cells\n"
        "from cusp_cells import MirrorParams, PairParams\n"
        "pair = cusp_cells.diff_pair(PairParams(device='nmos', finger_w=1.5, length=0.2, fingers_per_side=8))\n"
        "mirror = cusp_cells.current_mirror(MirrorParams(device='pmos', finger_w=2.0, length=0.5, ratios=(1, 3)))\n"
        "print(pair.write_spice('pair.spice').name, pair.write_gds('pair.gds').name, mirror.ports)\n"
    )
    run = subprocess.run([sys.executable, str(script)], cwd=tmp_path, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(cusp_cells.kit.pdk_root())})
    assert run.returncode == 0, run.stderr
    assert run.stdout.split()[:2] == ["pair.spice", "pair.gds"]
    assert "('ref', 'out1', 'vdd')" in run.stdout
    assert (tmp_path / "pair.gds").stat().st_size > 0


def test_default_names_follow_the_sizes():
    small = cusp_cells.diff_pair(SMALL)
    large = cusp_cells.diff_pair(LARGE)
    assert small.name == "diff_pair_n_w1p5_l0p2_f8_d1"
    assert large.name != small.name
    assert cusp_cells.diff_pair(SMALL).name == small.name


def test_two_pairs_of_different_sizes_netlist_together():
    top = h.Module(name="two_pairs")
    ports = {}
    for index, cell in enumerate((cusp_cells.diff_pair(SMALL), cusp_cells.diff_pair(LARGE))):
        module = cell.schematic()
        for port in cell.ports:
            ports.setdefault(f"{port}{index}", top.add(h.Signal(name=f"{port}{index}")))
        top.add(module(**{port: ports[f"{port}{index}"] for port in cell.ports}), name=f"x{index}")
    ihp_hdl21.compile(top)
    with open("/dev/null", "w") as handle:
        h.netlist(top, handle, fmt="spice")


def test_explicit_name_of_other_parameters_is_refused():
    cusp_cells.diff_pair(SMALL, name="own_pair")
    assert cusp_cells.diff_pair(SMALL, name="own_pair").name == "own_pair"
    with pytest.raises(SizeError, match="own_pair is taken"):
        cusp_cells.diff_pair(LARGE, name="own_pair")


@pytest.mark.parametrize("device, kind", [("pmos", "p"), ("nmos", "n")])
def test_ring_of_the_wrong_type_is_refused(device, kind):
    params = PairParams(device=device, finger_w=1.5, length=0.2, fingers_per_side=8)
    with pytest.raises(SizeError, match=f"needs a {'n' if kind == 'p' else 'p'} ring"):
        cusp_cells.diff_pair(params, ring=RingParams(kind=kind))


def test_ring_follows_the_device():
    pmos = cusp_cells.diff_pair(PairParams(device="pmos", finger_w=1.5, length=0.2, fingers_per_side=8))
    assert pmos.ports[-1] == "vdd"
    assert cusp_cells.current_mirror(MIRROR).ports == ("ref", "out1", "vdd")


def test_subcells_carry_their_owners_name(tmp_path):
    paths = [cusp_cells.diff_pair(params).write_gds(tmp_path / f"pair{index}.gds")
             for index, params in enumerate((SMALL, LARGE))]
    merged = db.Layout()
    for path in paths:
        merged.read(str(path))
    names = [cell.name for cell in merged.each_cell()]
    assert len(names) == len(set(names))
    for top in merged.top_cells():
        assert all(merged.cell(index).name.startswith(f"{top.name}_") for index in top.each_child_cell())
    expected = [cusp_cells.diff_pair(params).name for params in (SMALL, LARGE)]
    assert sorted(top.name for top in merged.top_cells()) == sorted(expected)


def test_failed_gds_leaves_nothing(tmp_path, monkeypatch):
    # the read-back that renames the subcells fails after the scratch file was written
    def unreadable(layout, path):
        raise RuntimeError("read failed")

    monkeypatch.setattr(cusp_cells.cells.db.Layout, "read", unreadable)
    with pytest.raises(RuntimeError, match="read failed"):
        cusp_cells.diff_pair(SMALL).write_gds(tmp_path / "pair.gds")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("function, arguments, reason", [
    ("diff_pair", (RingParams(kind="p"),), "diff_pair takes a PairParams, not a RingParams"),
    ("diff_pair", ({"device": "nmos"},), "diff_pair takes a PairParams, not a dict"),
    ("diff_pair", (SMALL, None, "p"), "ring must be a RingParams or None, not 'p'"),
    ("current_mirror", (SMALL,), "current_mirror takes a MirrorParams, not a PairParams"),
    ("current_mirror", (MIRROR, None, {"kind": "n"}), "ring must be a RingParams or None"),
    ("lo_quad", (None,), "lo_quad takes a QuadParams, not a NoneType"),
    ("mim_array", (MIRROR,), "mim_array takes a MimParams, not a MirrorParams"),
    ("guard_ring", (SMALL,), "guard_ring takes a ProbeParams, not a PairParams"),
    ("diff_pair", (SMALL, 5), "cell name 5 is not lower-case letters"),
])
def test_argument_of_the_wrong_type_is_refused(function, arguments, reason):
    with pytest.raises(SizeError, match=re.escape(reason)):
        getattr(cusp_cells, function)(*arguments)


@pytest.mark.parametrize("name", ["Pair", "pair one", "1pair", "pair-1", ""])
def test_name_that_spice_cannot_carry_is_refused(name):
    with pytest.raises(SizeError, match="is not lower-case letters"):
        cusp_cells.diff_pair(PairParams("nmos", 1.0, 0.13, 4), name=name)


def test_every_subcircuit_of_the_mixer_carries_its_name(tmp_path):
    from cusp_cells.cells import CELLS

    CELLS["gilbert_mixer"].write_spice(tmp_path / "mixer.spice")
    names = [line.split()[1] for line in (tmp_path / "mixer.spice").read_text().splitlines()
             if line.lower().startswith(".subckt")]
    assert "gilbert_mixer" in names
    assert [name for name in names if name != "gilbert_mixer" and not name.startswith("gilbert_mixer_")] == []
