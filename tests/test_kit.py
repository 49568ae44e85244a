import pytest

from cusp_cells import kit
from cusp_cells.kit import KitError, kit_dir, pcell_paths, pdk_root


def test_kit_found():
    assert (kit_dir() / "libs.tech" / "klayout").is_dir()


def test_wrong_kit_name_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit_dir("nokit")


@pytest.mark.parametrize("value", [None, ""])
def test_unset_pdk_root_takes_the_default(monkeypatch, tmp_path, value):
    monkeypatch.setattr(kit, "DEFAULT_PDK_ROOT", tmp_path)
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    assert pdk_root() == tmp_path


def test_unset_pdk_root_without_its_default(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "DEFAULT_PDK_ROOT", tmp_path / "missing")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set and its default .*missing is not a folder"):
        pdk_root()


def test_kit_without_its_pcell_library(monkeypatch, tmp_path):
    python_dir = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    python_dir.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="PCell library sg13g2_pycell_lib is not in"):
        pcell_paths()
    (python_dir / "sg13g2_pycell_lib").mkdir()
    (python_dir / "sg13g2_pycell_lib" / "__init__.py").write_text("")
    with pytest.raises(KitError, match="PCell interface is not in"):
        pcell_paths()
    (python_dir / "pycell4klayout-api" / "source" / "python").mkdir(parents=True)
    assert pcell_paths()[1] == python_dir


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found"):
        kit_dir()


def test_pcell_library_loads_in_parallel_processes():
    """The kit preprocesses its PCells into fixed file names, so loads that overlap must not share a folder."""
    import subprocess
    import sys

    code = "from cusp_cells.kit import pcell_library; pcell_library()"
    runs = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            for _ in range(16)]
    outputs = [run.communicate(timeout=120)[0].decode() for run in runs]
    assert [run.returncode for run in runs] == [0] * 16, outputs


def test_pdk_root_that_is_no_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "missing"))
    with pytest.raises(KitError, match="PDK_ROOT=.*missing is not a folder"):
        kit_dir()
