import os
import subprocess
import sys
from pathlib import Path

import hdl21
import klayout.db as db
import pytest

from cusp_cells import build, cells, kit
from cusp_cells.build import BuildError, main, replacing, write_gds, write_spice
from cusp_cells.cells import CELLS, Cell
from cusp_cells.layouts.draw import DBU
from cusp_cells.params import PairParams
from cusp_cells.schematics.mixer import PORTS
from tests.read_only import run_read_only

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


# output folder and files

def refusal(capsys):
    """The one line of a refusal on stderr."""
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    return lines[0]


@pytest.mark.parametrize("out, reason", [
    ("", "--out is empty"),
    ("afile", "afile is a file, not a folder"),
    ("afile/spice", "afile/spice cannot be made, because afile is a file"),
])
def test_output_folder_is_checked_before_writing(tmp_path, monkeypatch, capsys, out, reason):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "afile").write_text("kept")
    with pytest.raises(SystemExit) as stop:
        main(["spice", "diff_pair_n", "--out", out])
    assert stop.value.code == 1
    assert reason in refusal(capsys)
    assert files(tmp_path) == ["afile"] and (tmp_path / "afile").read_text() == "kept"


def test_input_that_is_a_folder_is_refused(tmp_path, capsys):
    (tmp_path / "cells.toml").mkdir()
    with pytest.raises(SystemExit) as stop:
        main(["spice", str(tmp_path / "cells.toml"), "--out", str(tmp_path / "out")])
    assert stop.value.code == 1
    assert "cells.toml: is a folder, not a file" in refusal(capsys)
    assert files(tmp_path) == ["cells.toml"]


def test_unwritable_output_folder_is_refused(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    run = run_read_only(out, [sys.executable, "-m", "cusp_cells.build", "spice", "diff_pair_n", "--out", str(out)],
                        cwd=ROOT)
    assert run.returncode == 1
    assert run.stderr.splitlines() == [f"python -m cusp_cells.build: {out} is not writable"]
    assert files(out) == []


@pytest.mark.parametrize("target, reason", [
    ("pair", "pair does not end in .gds"),
    ("afile/pair.gds", "afile is a file, not a folder"),
    ("adir", "adir is a folder, not a file"),
])
def test_gds_path_is_checked_before_writing(tmp_path, monkeypatch, target, reason):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "afile").write_text("kept")
    (tmp_path / "adir").mkdir()
    with pytest.raises(BuildError, match=reason):
        CELLS["diff_pair_n"].write_gds(target)
    assert files(tmp_path) == ["adir", "afile"] and files(tmp_path / "adir") == []


def test_spice_path_that_is_a_folder_is_refused(tmp_path):
    with pytest.raises(BuildError, match="is a folder, not a file"):
        CELLS["diff_pair_n"].write_spice(tmp_path)
    assert files(tmp_path) == []


def test_failed_clean_up_keeps_the_build_error(tmp_path):
    path = tmp_path / "cell.gds"
    with pytest.raises(ValueError, match="layout stopped"):
        with replacing(path):
            path.mkdir()
            raise ValueError("layout stopped")


def test_read_only_build_folder_stops_make_in_one_line(tmp_path):
    stamp = ROOT / ".venv" / "stamp"
    sources = [ROOT / name for name in ("requirements.txt", "pyproject.toml", "backend/editable.py")]
    assert stamp.exists() and all(stamp.stat().st_mtime >= source.stat().st_mtime for source in sources), \
        "the venv is older than its sources, and this make would rebuild it under the tests; run make venv first"
    folder = tmp_path / "build"
    folder.mkdir()
    run = run_read_only(folder, ["make", "--no-print-directory", "spice", f"BUILD={folder}"], cwd=ROOT)
    assert run.returncode != 0
    own = [line for line in run.stderr.splitlines() if not line.startswith("make")]
    assert own == [f"python -m cusp_cells.build: {folder}/spice cannot be made, because {folder} is not writable"]
    assert files(folder) == []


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
        monkeypatch.setattr(kit, "DEFAULT_PDK_ROOT", tmp_path / "missing")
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


def test_kit_without_its_pcell_library_writes_nothing(tmp_path, monkeypatch, capsys):
    (tmp_path / "kits" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    with pytest.raises(SystemExit) as stop:
        main(["spice", "--out", str(tmp_path / "out")])
    assert stop.value.code == 1
    assert "the kit's PCell library sg13g2_pycell_lib is not in" in refusal(capsys)
    assert not (tmp_path / "out").exists()
