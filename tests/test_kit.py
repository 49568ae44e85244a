import pytest

from cusp_cells.kit import KitError, kit_dir, pdk_root


def test_kit_found():
    assert (kit_dir() / "libs.tech" / "klayout").is_dir()


def test_wrong_kit_name_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit_dir("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        pdk_root()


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
