import base64
import hashlib
import importlib.util
import subprocess
import sys
import tomllib
import zipfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("editable", ROOT / "backend" / "editable.py")
editable = importlib.util.module_from_spec(spec)
spec.loader.exec_module(editable)


def project():
    with open(ROOT / "pyproject.toml", "rb") as handle:
        return tomllib.load(handle)["project"]


# the venv's install

def test_venv_holds_the_package_with_its_metadata(tmp_path):
    show = subprocess.run([sys.executable, "-m", "pip", "show", "cusp-cells"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert show.returncode == 0, show.stderr
    fields = dict(line.split(": ", 1) for line in show.stdout.splitlines() if ": " in line)
    assert fields["Name"] == "cusp-cells"
    assert fields["Version"] == project()["version"]
    assert fields["Editable project location"] == str(ROOT)

    code = "import importlib.metadata, cusp_cells; print(importlib.metadata.version('cusp-cells'), cusp_cells.__file__)"
    run = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == [project()["version"], str(ROOT / "cusp_cells" / "__init__.py")]


# the backend

def test_editable_wheel_holds_metadata_and_a_path_file(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    name = editable.build_editable(str(tmp_path))
    assert name == f"cusp_cells-{project()['version']}-py3-none-any.whl"
    info = f"cusp_cells-{project()['version']}.dist-info"
    with zipfile.ZipFile(tmp_path / name) as wheel:
        contents = {path: wheel.read(path) for path in wheel.namelist()}
    assert sorted(contents) == sorted(["cusp_cells.pth", f"{info}/METADATA", f"{info}/RECORD", f"{info}/WHEEL"])
    assert contents["cusp_cells.pth"].decode() == f"{ROOT}\n"

    metadata = contents[f"{info}/METADATA"].decode().splitlines()
    assert "Name: cusp-cells" in metadata
    assert [line for line in metadata if line.startswith("Requires-Dist")] == \
        [f"Requires-Dist: {requirement}" for requirement in project()["dependencies"]] + \
        ['Requires-Dist: pytest==9.2.0; extra == "test"']

    record = [line.split(",") for line in contents[f"{info}/RECORD"].decode().splitlines()]
    assert [entry[0] for entry in record] == [path for path in contents if path != f"{info}/RECORD"] + \
        [f"{info}/RECORD"]
    for path, digest, size in record[:-1]:
        expected = base64.urlsafe_b64encode(hashlib.sha256(contents[path]).digest()).rstrip(b"=").decode()
        assert (digest, int(size)) == (f"sha256={expected}", len(contents[path]))


@pytest.mark.parametrize("text, reason", [
    ("", "no \\[project\\] table"),
    ("[project]\nname = 'cusp-cells'\n", "no version"),
    ("[project]\nversion = '0.1.0'\nname = ''\n", "no name"),
    ("[project]\nname = 'cusp-cells'\nversion = '0.1.0'\ndependencies = 'numpy'\n", "must be a list"),
    ("[project\n", "cannot read"),
])
def test_garbled_pyproject_fails(tmp_path, monkeypatch, text, reason):
    (tmp_path / "pyproject.toml").write_text(text)
    (tmp_path / "wheels").mkdir()
    monkeypatch.chdir(tmp_path)
    with pytest.raises(editable.BackendError, match=reason):
        editable.build_editable(str(tmp_path / "wheels"))
    assert list((tmp_path / "wheels").iterdir()) == []


def test_missing_pyproject_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(editable.BackendError, match="cannot read"):
        editable.build_editable(str(tmp_path))


def test_plain_wheel_is_refused(tmp_path):
    with pytest.raises(editable.BackendError, match="only in editable form"):
        editable.build_wheel(str(tmp_path))
    with pytest.raises(editable.BackendError, match="no source distribution"):
        editable.build_sdist(str(tmp_path))
