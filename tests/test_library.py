import re
import shlex
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cusp_cells import library
from cusp_cells.build import main
from cusp_cells.cells import CELLS
from cusp_cells.faults import main as remove_ring
from cusp_cells.library import LibraryError, read_library, ring_fault, spec_rows, write_library

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "doc" / "examples" / "lna_cells.toml"
OUT = "build/lna_cells"
DOC = (ROOT / "doc" / "library.rst").read_text()

PAIR = """
[[cell]]
name = "{name}"
primitive = "diff_pair"
device = "nmos"
finger_w = 1.5
length = 0.2
fingers_per_side = 8
"""


def write(folder, text, name="cells.toml"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def project_limits():
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        return tomllib.load(handle)


def read(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# reading a file of cells

def test_example_reads_as_three_cells():
    cells = read_library(EXAMPLE)
    assert cells.name == "lna_cells"
    assert [cell.name for cell in cells.cells] == ["lna_pair", "lna_mirror", "lna_ring"]
    assert cells.cells[1].params.ratios == (1, 3, 1)
    assert cells.cells[2].ports == ("d", "g", "s", "vss")


def test_library_name_defaults_to_the_file(tmp_path):
    assert read_library(write(tmp_path, PAIR.format(name="lib_default"), "front_end.toml")).name == "front_end"


@pytest.mark.parametrize("text, reason", [
    ("[[cell]\n", "Expected"),
    ("name = 'lib'\n", "no \\[\\[cell\\]\\] table"),
    ("title = 'x'\n" + PAIR.format(name="lib_a"), "unknown key title"),
    ("name = 'Front End'\n" + PAIR.format(name="lib_b"), "library name 'Front End'"),
    (PAIR.format(name="lib_c").replace("diff_pair\"", "diff_amp\""), "primitive 'diff_amp' is not one of"),
    (PAIR.format(name="lib_d") + "fingers = 8\n", "unknown key fingers for a diff_pair; its keys are name, device"),
    (PAIR.format(name="lib_e").replace("1.5", "100.0"), "cell 1 \\(lib_e\\): finger width 100.0 um is over"),
    (PAIR.format(name="lib_f").replace("= 8", "= '8'"), "fingers_per_side must be a whole number"),
    (PAIR.format(name="lib_g").replace("= 8", "= 8.0"), "fingers_per_side must be a whole number"),
    (PAIR.format(name="lib_h").replace("nmos", "nokit"), "device 'nokit'"),
    (PAIR.format(name="Lib_I"), "cell name 'Lib_I'"),
    (PAIR.format(name="lib_j") + PAIR.format(name="lib_j"), "cell 2 \\(lib_j\\): lib_j is described twice"),
    (PAIR.format(name="lib_k").replace("nmos", "pmos") + "ring = {kind = 'p'}\n", "needs a n ring"),
    (PAIR.format(name="lib_l") + "ring = {width = 2.0, rows = 3}\n", "unknown ring key rows"),
    (PAIR.format(name="lib_m") + "ring = 2.0\n", "ring must be a table"),
    (PAIR.format(name="lib_n") + "tail_current = 0\n", "tail_current 0 is not a positive number"),
    (PAIR.format(name="lib_o") + "tail_current = -1e-3\n", "is not a positive number"),
    (PAIR.format(name="lib_p") + "tail_current = '1m'\n", "is not a positive number"),
    (PAIR.format(name="lib_q") + "tail_current = true\n", "is not a positive number"),
    (PAIR.format(name="lib_r") + "tail_current = nan\n", "is not a positive number"),
    (PAIR.format(name="diff_pair_n"), "diff_pair_n is taken by a cell of other parameters"),
])
def test_bad_file_is_refused_with_its_place(tmp_path, text, reason):
    with pytest.raises(LibraryError, match=reason):
        read_library(write(tmp_path, text))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(LibraryError, match="no such file"):
        read_library(tmp_path / "nothing.toml")


def test_project_cell_of_the_same_parameters_may_be_named(tmp_path):
    text = """
[[cell]]
name = "diff_pair_n"
primitive = "diff_pair"
device = "nmos"
finger_w = 4.0
length = 0.13
fingers_per_side = 16
"""
    assert read_library(write(tmp_path, text)).cells[0].params == CELLS["diff_pair_n"].params


def test_every_primitive_and_a_ring_of_its_own(tmp_path):
    text = """
[[cell]]
name = "all_pair"
primitive = "diff_pair"
device = "pmos"
finger_w = 2.0
length = 0.13
fingers_per_side = 4
ring = {width = 1.5}

[[cell]]
name = "all_quad"
primitive = "lo_quad"
finger_w = 2.0
length = 0.13
fingers_per_switch = 4

[[cell]]
name = "all_mim"
primitive = "mim_array"
unit_side = 7.0
rows = 2
columns = 2
assignment = [["a", "b"], ["b", "a"]]

[[cell]]
name = "all_mirror"
primitive = "current_mirror"
device = "nmos"
finger_w = 1.0
length = 1.0
ratios = [2, 1, 4]
reference_current = 5e-6
"""
    cells = read_library(write(tmp_path, text))
    pair, quad, mim, mirror = cells.cells
    assert pair.ports[-1] == "vdd"
    assert quad.ports[-1] == "vss"
    assert mim.ports == ("ta", "tb", "ba", "bb", "vss")
    assert mirror.params.ratios == (2, 1, 4)
    assert cells.currents == {"all_mirror": 5e-6}


# generated limits and configuration

def test_rows_follow_the_project_rows_of_each_kind(tmp_path):
    cells = read_library(EXAMPLE).cells
    limits = project_limits()
    rows = {row["name"]: row for row in spec_rows(cells, limits)}
    project = {row["figure"]: row for row in limits["spec"]}
    assert sorted(rows) == ["lna_mirror_ratio", "lna_pair_offset"]
    assert rows["lna_pair_offset"]["figure"] == "pair.lna_pair_vos_uv"
    assert rows["lna_mirror_ratio"]["figure"] == "mirror.lna_mirror_ratio_error_pct"
    for row, figure in (("lna_pair_offset", "pair.vos_uv"), ("lna_mirror_ratio", "mirror.ratio_error_pct")):
        assert (rows[row]["min"], rows[row]["max"], rows[row]["unit"]) == \
            (project[figure]["min"], project[figure]["max"], project[figure]["unit"])


def test_rings_alone_give_no_configuration(tmp_path):
    text = """
[[cell]]
name = "only_ring"
primitive = "guard_ring"
ring = {width = 2.0, contact_rows = 3}
"""
    cells = read_library(write(tmp_path, text))
    with pytest.raises(LibraryError, match="no cell has a balance bench"):
        library.limits_text(cells, project_limits())


def test_unreadable_project_limits_fail(tmp_path):
    (tmp_path / "broken.toml").write_text("kind = \n")
    with pytest.raises(LibraryError, match="cannot read the project's primitive limits"):
        library.project_limits(tmp_path / "broken.toml")
    with pytest.raises(LibraryError, match="cannot read the project's primitive limits"):
        library.project_limits(tmp_path / "nothing.toml")


def test_example_writes_views_benches_and_configuration(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_library(read_library(EXAMPLE), "out", log=lambda path: None)
    assert config == Path("out/lna_cells.toml")
    names = sorted(str(path.relative_to("out")) for path in Path("out").rglob("*") if path.is_file())
    assert names == ["benches/mirror.sp", "benches/pair.sp", "gds/lna_mirror.gds", "gds/lna_pair.gds",
                     "gds/lna_ring.gds", "lna_cells.limits.toml", "lna_cells.toml", "spice/lna_mirror.spice",
                     "spice/lna_pair.spice", "spice/lna_ring.spice"]

    settings = read(config)
    assert settings["include"] == "out/lna_cells.limits.toml"
    assert settings["name"] == "lna_cells"
    assert settings["library"]["cells"] == ["lna_pair", "lna_mirror", "lna_ring"]
    assert settings["library"]["layout"] == "out/gds/{cell}.gds"
    assert settings["cell"] == [{"name": "lna_ring", "parasitics": "c"}]
    assert [(bench["name"], bench["deck"]) for bench in settings["bench"]] == \
        [("pair", "out/benches/pair.sp"), ("mirror", "out/benches/mirror.sp")]

    limits = read("out/lna_cells.limits.toml")
    project = project_limits()
    assert (limits["kind"], limits["kit"], limits["corner"]) == (project["kind"], project["kit"], project["corner"])
    assert [row["name"] for row in limits["spec"]] == ["lna_pair_offset", "lna_mirror_ratio"]
    assert "echo \"lna_mirror device=pmos ref=1 out1=3 out2=1\"" in Path("out/benches/mirror.sp").read_text()


def test_failed_build_leaves_no_configuration(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cells = read_library(EXAMPLE)
    write_library(cells, "out", log=lambda path: None)

    def broken(path):
        raise RuntimeError("gds writer stopped")

    monkeypatch.setattr(cells.cells[2], "write_gds", broken)
    with pytest.raises(RuntimeError, match="gds writer stopped"):
        write_library(cells, "out", log=lambda path: None)
    assert not Path("out/lna_cells.toml").exists()
    assert not Path("out/lna_cells.limits.toml").exists()


def test_output_over_an_input_is_refused(tmp_path):
    source = write(tmp_path, EXAMPLE.read_text().replace('name = "lna_cells"', 'name = "own"'), "own.toml")
    (tmp_path / "out").mkdir()
    limits = write(tmp_path / "out", "kept\n", "own.limits.toml")
    for folder, input_path in ((tmp_path, source), (tmp_path / "out", limits)):
        with pytest.raises(LibraryError, match=f"would overwrite the input {input_path}"):
            write_library(read_library(source), folder, limits_path=limits, log=lambda path: None)
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["out", "own.limits.toml", "own.toml"]
    assert limits.read_text() == "kept\n"


# guard-ring fault of the generated configuration

MIM = """
[[cell]]
name = "{name}"
primitive = "mim_array"
unit_side = 7.0
rows = 2
columns = 2
assignment = [["a", "b"], ["b", "a"]]
"""


@pytest.fixture(scope="module")
def example_build(tmp_path_factory):
    """The example built once into build/lna_cells, as make example builds it. Tests that change it take a copy."""
    folder = tmp_path_factory.mktemp("example")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        write_library(read_library(EXAMPLE), OUT, log=lambda path: None)
    return folder


def run(command, folder):
    return subprocess.run(["bash", "-eo", "pipefail", "-c", command], cwd=folder, capture_output=True, text=True)


def test_configuration_checks_every_mos_layout(example_build):
    fault = read(example_build / OUT / "lna_cells.toml")["fault"]
    assert len(fault) == 1
    assert fault[0]["name"] == "guard_ring_missing"
    assert fault[0]["says"] == "guard ring missing"
    assert shlex.split(fault[0]["build"]) == [sys.executable, "-m", "cusp_cells.faults", f"{OUT}/gds/lna_pair.gds"]
    assert shlex.split(fault[0]["command"]) == [sys.executable, "-m", "cusp_cells.checks.guard_ring",
                                                *(f"{OUT}/gds/{cell}.gds" for cell in ("lna_pair", "lna_mirror",
                                                                                       "lna_ring"))]


def test_fault_command_passes_on_the_clean_build_and_fails_once_planted(example_build, tmp_path):
    shutil.copytree(example_build / OUT, tmp_path / OUT)
    fault = read(tmp_path / OUT / "lna_cells.toml")["fault"][0]
    clean = run(fault["command"], tmp_path)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert clean.stdout.count("PASS ") == 3

    planted = run(fault["build"], tmp_path)
    assert planted.returncode == 0, planted.stderr
    faulty = run(fault["command"], tmp_path)
    assert faulty.returncode == 1
    assert "build/lna_cells/gds/lna_pair.gds: NMOS at" in faulty.stdout and fault["says"] in faulty.stdout


@pytest.mark.parametrize("cell", ["lna_mirror", "lna_ring"])
def test_fault_command_fails_on_a_ring_missing_from_another_cell(example_build, tmp_path, cell):
    shutil.copytree(example_build / OUT, tmp_path / OUT)
    assert remove_ring([str(tmp_path / OUT / "gds" / f"{cell}.gds")]) == 0
    fault = read(tmp_path / OUT / "lna_cells.toml")["fault"][0]
    checked = run(fault["command"], tmp_path)
    assert checked.returncode == 1
    assert f"FAIL build/lna_cells/gds/{cell}.gds" in checked.stdout and "guard ring missing" in checked.stdout


def test_mim_arrays_are_left_out_of_the_ring_check(tmp_path):
    mixed = read_library(write(tmp_path, MIM.format(name="mix_mim") + PAIR.format(name="mix_pair")))
    fault = ring_fault(mixed, Path("out"), "python")
    assert fault["build"] == "python -m cusp_cells.faults out/gds/mix_pair.gds"
    assert fault["command"] == "python -m cusp_cells.checks.guard_ring out/gds/mix_pair.gds"

    alone = read_library(write(tmp_path, MIM.format(name="only_mim"), "only.toml"))
    assert ring_fault(alone, Path("out"), "python") is None


def test_ring_fault_quotes_paths():
    cells = read_library(EXAMPLE)
    fault = ring_fault(cells, Path("my cells"), "python")
    assert shlex.split(fault["build"])[-1] == "my cells/gds/lna_pair.gds"


def test_output_folder_inside_the_run_folder_is_taken(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    fault = ring_fault(read_library(EXAMPLE), tmp_path, "python")
    assert shlex.split(fault["build"])[-1] == "gds/lna_pair.gds"


@pytest.mark.parametrize("out", ["../elsewhere", "../run_other"])
def test_output_folder_outside_the_run_folder_is_refused_before_writing(tmp_path, monkeypatch, out):
    (tmp_path / "run").mkdir()
    monkeypatch.chdir(tmp_path / "run")
    with pytest.raises(LibraryError, match="is not inside .*, the folder that signoff runs from"):
        write_library(read_library(EXAMPLE), out, log=lambda path: None)
    assert not (tmp_path / out.removeprefix("../")).exists()


def test_output_folder_outside_is_taken_without_mos_cells(tmp_path, monkeypatch):
    (tmp_path / "run").mkdir()
    monkeypatch.chdir(tmp_path / "run")
    alone = read_library(write(tmp_path, MIM.format(name="far_mim")))
    config = write_library(alone, "../far", log=lambda path: None)
    assert "fault" not in read(config)


@pytest.mark.parametrize("content, reason", [
    (None, "no such file"),
    (b"not a layout", "cannot be read as a layout"),
])
def test_ring_remover_refuses_a_missing_or_garbled_file(tmp_path, capsys, content, reason):
    path = tmp_path / "cell.gds"
    if content is not None:
        path.write_bytes(content)
    assert remove_ring([str(path)]) == 1
    assert reason in capsys.readouterr().err


def test_ring_remover_refuses_a_layout_without_a_ring(example_build, tmp_path, capsys):
    path = tmp_path / "lna_pair.gds"
    shutil.copy(example_build / OUT / "gds" / "lna_pair.gds", path)
    assert remove_ring([str(path)]) == 0
    assert remove_ring([str(path)]) == 1
    assert "places no cell named *_ring, nothing removed" in capsys.readouterr().err
    assert remove_ring([str(path), "--ring", "lna_pair_ring"]) == 1
    assert "no cell named lna_pair_ring" in capsys.readouterr().err


def test_ring_remover_refuses_two_top_cells(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).insert(db.CellInstArray(layout.create_cell(f"{name}_ring").cell_index(),
                                                         db.Trans()))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert remove_ring([str(path)]) == 1
    assert "2 top cells" in capsys.readouterr().err


def code_blocks(language):
    blocks = re.findall(rf"^\.\. code-block:: {language}\n\n((?:   .*\n|\n)+)", DOC, re.M)
    return [textwrap.dedent(block).strip() + "\n" for block in blocks]


def test_documented_fault_is_the_one_that_the_build_writes(example_build):
    written = (example_build / OUT / "lna_cells.toml").read_text().replace(sys.executable, ".venv/bin/python")
    (documented,) = code_blocks("toml")
    assert documented in written


def test_documented_ring_scripts_run(tmp_path):
    ring_argument, own_cell = code_blocks("python")
    (printed,) = re.findall(r"It prints ``(PASS [^`]+)``", DOC)
    for script, output in ((ring_argument, ""), (own_cell, printed + "\n")):
        (tmp_path / "script.py").write_text(script)
        run = subprocess.run([sys.executable, "script.py"], cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        assert run.stdout == output


# command line

def test_library_view_takes_one_file(tmp_path, capsys):
    for argv in (["library", "--out", str(tmp_path)],
                 ["library", str(EXAMPLE), "diff_pair_n", "--out", str(tmp_path)],
                 ["library", str(EXAMPLE), str(EXAMPLE), "--out", str(tmp_path)]):
        with pytest.raises(SystemExit) as stop:
            main(argv)
        assert stop.value.code != 0
        assert "the library view takes one TOML file" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_bad_file_stops_the_build_before_writing(tmp_path, capsys):
    bad = write(tmp_path, PAIR.format(name="cli_bad").replace("1.5", "100.0"))
    with pytest.raises(SystemExit) as stop:
        main(["spice", "diff_pair_n", str(bad), "--out", str(tmp_path / "out")])
    assert stop.value.code == 1
    assert "finger width 100.0 um is over" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_file_cells_join_the_project_cells(tmp_path):
    assert main(["spice", "diff_pair_n", str(EXAMPLE), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == \
        ["diff_pair_n.spice", "lna_mirror.spice", "lna_pair.spice", "lna_ring.spice"]


def test_benches_view_of_project_and_file_cells(tmp_path):
    assert main(["benches", "current_mirror", str(EXAMPLE), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mirror.sp", "pair.sp"]
    deck = (tmp_path / "mirror.sp").read_text()
    assert "xcurrent_mirror " in deck and "xlna_mirror " in deck


def test_library_view_keeps_its_own_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    own = EXAMPLE.read_text().replace('name = "lna_cells"', 'name = "own"')
    write(tmp_path, own, "own.toml")
    with pytest.raises(SystemExit) as stop:
        main(["library", "own.toml", "--out", "."])
    assert stop.value.code == 1
    assert capsys.readouterr().err.splitlines() == [
        "python -m cusp_cells.build: writing own.toml would overwrite the input own.toml; give another output folder"]
    assert [path.name for path in tmp_path.iterdir()] == ["own.toml"]
    assert (tmp_path / "own.toml").read_text() == own


def test_documented_example_is_the_one_that_ci_signs_off():
    assert ".. literalinclude:: examples/lna_cells.toml" in (ROOT / "doc" / "library.rst").read_text()
    makefile = (ROOT / "Makefile").read_text()
    assert "EXAMPLE := doc/examples/lna_cells.toml" in makefile
    assert "signoff run $(BUILD)/lna_cells/lna_cells.toml" in makefile
    assert "make example" in (ROOT / ".ci" / "run").read_text()
