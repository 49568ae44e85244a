import fcntl
import os
import re
import shutil
import subprocess
from pathlib import Path

from cusp_cells import kit

ROOT = Path(__file__).resolve().parents[1]

# Under make test, a make in the project's own folder runs inside the lock of make test, and a make in a copied
# clone is started as a make of its own, free of it.
OUTER = ("CUSP_CELLS_LOCK", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")


def make(folder, *arguments, **changes):
    environment = dict(os.environ, **changes)
    if folder != ROOT:
        environment = {name: value for name, value in environment.items() if name not in OUTER}
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *arguments], capture_output=True,
                          text=True, env=environment)


def test_pdk_root_defaults_alike_in_readme_makefile_and_code():
    readme = re.search(r"IHP SG13G2 kit under `\$PDK_ROOT` \(default (\S+)\)", (ROOT / "README.md").read_text())
    makefile = re.search(r"^export PDK_ROOT := \$\(or \$\(PDK_ROOT\),(\S+)\)$", (ROOT / "Makefile").read_text(),
                         re.MULTILINE)
    assert readme and makefile
    assert Path(readme[1]) == Path(makefile[1]) == kit.DEFAULT_PDK_ROOT


def test_make_checks_the_kit_before_the_venv(tmp_path):
    (tmp_path / "kits" / "ihp-sg13g2").mkdir(parents=True)
    run = make(ROOT, "venv", f"VENV={tmp_path / 'venv'}", PDK_ROOT=str(tmp_path / "kits"))
    assert run.returncode != 0
    assert "the kit's PCell library sg13g2_pycell_lib is not in" in run.stderr
    assert not (tmp_path / "venv").exists()


def clone(tmp_path):
    """A folder that holds a copy of the Makefile, whose clean target removes its build folder."""
    folder = tmp_path / "clone"
    (folder / "build").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", folder)
    return folder


def test_second_make_in_a_clone_is_refused(tmp_path):
    folder = clone(tmp_path)
    holder = os.open(folder, os.O_RDONLY)
    try:
        fcntl.flock(holder, fcntl.LOCK_EX | fcntl.LOCK_NB)
        run = make(folder, "clean")
    finally:
        os.close(holder)
    assert run.returncode != 0
    assert run.stderr.splitlines()[0] == f"another make is running in {folder}; wait for it to end"
    assert (folder / "build").exists()


def test_makes_one_after_another_and_goals_of_one_make_run(tmp_path):
    folder = clone(tmp_path)
    first = make(folder, "clean", "print-python")
    assert first.returncode == 0, first.stderr
    lines = first.stdout.splitlines()
    assert len(lines) == 2 and lines[0] == "rm -rf build"
    assert not (folder / "build").exists()
    (folder / "build").mkdir()
    second = make(folder, "clean")
    assert second.returncode == 0, second.stderr
    assert not (folder / "build").exists()
