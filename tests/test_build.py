import os
import subprocess
from pathlib import Path

import hdl21
import klayout.db as db
import pytest

from cusp_cells import build, cells
from cusp_cells.build import BuildError, main, replacing, write_gds, write_spice
from cusp_cells.cells import CELLS, Cell
from cusp_cells.layouts.draw import DBU
from cusp_cells.params import PairParams
from cusp_cells.schematics.mixer import PORTS

ROOT = Path(__file__).resolve().parents[1]


def files(folder):
    return sorted(path.name for path in Path(folder).iterdir()) if Path(folder).exists() else []


# command line

@pytest.mark.parametrize("argv", [
    ["gds", "--out", "{out}", "diff_pair_n"],
    ["--out", "{out}", "gds", "diff_pair_n"],
    ["gds", "diff_pair_n", "--out", "{out}"],
])
def test_options_before_or_after_the_view(tmp_path, argv):
    assert main([arg.format(out=tmp_path) for arg in argv]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "diff_pair_n.gds"))
    assert layout.top_cell().name == "diff_pair_n"
    assert files(tmp_path) == ["diff_pair_n.gds"]


def test_several_cells_after_the_option(tmp_path):
    assert main(["spice", "--out", str(tmp_path), "diff_pair_n", "mim_array"]) == 0
    assert files(tmp_path) == ["diff_pair_n.spice", "mim_array.spice"]


def test_unknown_cell_lists_the_known_names(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["spice", "--out", str(tmp_path), "diff_pair_n", "nocell"])
    assert stop.value.code != 0
    message = capsys.readouterr().err
    assert "unknown cell nocell" in message
    assert all(name in message for name in CELLS)
    assert files(tmp_path) == []


def test_cell_without_layout_generator(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(CELLS, "gilbert_mixer", Cell("gilbert_mixer", PORTS, CELLS["gilbert_mixer"].schematic, None))
    with pytest.raises(SystemExit) as stop:
        main(["gds", "--out", str(tmp_path), "diff_pair_n", "gilbert_mixer"])
    assert stop.value.code != 0
    assert "gilbert_mixer has no layout generator yet" in capsys.readouterr().err
    assert files(tmp_path) == []
    with pytest.raises(BuildError, match="no layout generator"):
        write_gds("gilbert_mixer", tmp_path)


def test_cells_without_layout_are_left_out_of_every_gds(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "CELLS", {"diff_pair_n": CELLS["diff_pair_n"],
                                         "gilbert_mixer": Cell("gilbert_mixer", PORTS, None, None)})
    assert main(["gds", "--out", str(tmp_path)]) == 0
    assert files(tmp_path) == ["diff_pair_n.gds"]


# cleanup after a failed build

def failing_netlist(module, handle, fmt):
    handle.write("* part of a netlist\n")
    handle.flush()
    raise RuntimeError("netlister stopped")


def test_failed_spice_leaves_no_file(tmp_path, monkeypatch):
    write_spice("mim_array", tmp_path)
    kept = (tmp_path / "mim_array.spice").read_text()
    (tmp_path / "diff_pair_n.spice").write_text("* from an earlier build\n")
    monkeypatch.setattr(hdl21, "netlist", failing_netlist)
    with pytest.raises(RuntimeError, match="netlister stopped"):
        write_spice("diff_pair_n", tmp_path)
    assert files(tmp_path) == ["mim_array.spice"]
    assert (tmp_path / "mim_array.spice").read_text() == kept


class FailingLayout(db.Layout):
    def write(self, path):
        Path(path).write_bytes(b"\x00\x06\x00\x02")
        raise OSError("disk full")


def failing_layout():
    layout = FailingLayout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def test_failed_gds_leaves_no_file(tmp_path, monkeypatch):
    write_gds("mim_array", tmp_path)
    kept = (tmp_path / "mim_array.gds").read_bytes()
    (tmp_path / "diff_pair_n.gds").write_bytes(b"earlier")
    monkeypatch.setattr(cells, "new_layout", failing_layout)
    with pytest.raises(OSError, match="disk full"):
        write_gds("diff_pair_n", tmp_path)
    assert files(tmp_path) == ["mim_array.gds"]
    assert (tmp_path / "mim_array.gds").read_bytes() == kept


def test_wrong_top_cell_leaves_no_file(tmp_path, monkeypatch):
    monkeypatch.setitem(CELLS, "diff_pair_n", Cell("diff_pair_n", (), None, CELLS["diff_pair_p"].layout))
    with pytest.raises(BuildError, match="drew a top cell named diff_pair_p"):
        write_gds("diff_pair_n", tmp_path)
    assert files(tmp_path) == []


def bad_pair():
    return PairParams(device="nmos", finger_w=4.0, length=0.13, fingers_per_side=8.0)


def test_size_error_in_a_builder_stops_the_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(CELLS, "diff_pair_p", Cell("diff_pair_p", (), bad_pair, None))
    with pytest.raises(SystemExit) as stop:
        main(["spice", "--out", str(tmp_path), "diff_pair_n", "diff_pair_p"])
    assert stop.value.code == 1
    assert "diff_pair_p: fingers_per_side must be a whole number, not 8.0" in capsys.readouterr().err
    assert files(tmp_path) == ["diff_pair_n.spice"]


def test_replacing_keeps_the_new_file_only_on_success(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("old")
    with replacing(path) as partial:
        partial.write_text("new")
        assert path.read_text() == "old"
    assert path.read_text() == "new" and files(tmp_path) == ["cell.spice"]
    with pytest.raises(ValueError):
        with replacing(path) as partial:
            partial.write_text("half")
            raise ValueError
    assert files(tmp_path) == []


# kit

@pytest.mark.parametrize("view", ["spice", "gds"])
@pytest.mark.parametrize("root", [None, "missing"])
def test_missing_kit_writes_nothing(tmp_path, monkeypatch, capsys, view, root):
    out = tmp_path / "out"
    out.mkdir()
    (out / f"diff_pair_n.{view}").write_text("earlier")
    if root:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as stop:
        main([view, "--out", str(out)])
    assert stop.value.code == 1
    assert "PDK_ROOT" in capsys.readouterr().err
    assert files(out) == [f"diff_pair_n.{view}"]
    assert (out / f"diff_pair_n.{view}").read_text() == "earlier"


def test_make_views_without_the_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "missing"))
    run = subprocess.run(["make", "--no-print-directory", "views", f"BUILD={tmp_path / 'build'}"], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "PDK_ROOT" in run.stderr
    assert not (tmp_path / "build").exists()
