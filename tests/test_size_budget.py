import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("size_budget", ROOT / "benches" / "size_budget.py")
size_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size_budget)


def report(**groups):
    return {"checks": {name: {"status": status, "seconds": seconds} for name, (status, seconds) in groups.items()}}


def test_seconds_of_each_group():
    seconds = size_budget.group_seconds(report(drc=("pass", 33.0), lvs=("pass", 35.5), pex=("pass", 34.9)))
    assert seconds == {"drc": 33.0, "lvs": 35.5, "pex": 34.9}


@pytest.mark.parametrize("groups, message", [
    (dict(drc=("pass", 1.0), lvs=("pass", 2.0)), "no pex group"),
    (dict(drc=("pass", 1.0), lvs=("fail", 2.0), pex=("pass", 3.0)), "lvs did not pass"),
    (dict(drc=("pass", 1.0), lvs=("pass", 2.0), pex=("pass", "soon")), "could not convert"),
])
def test_a_missing_failed_or_garbled_group_fails(groups, message):
    with pytest.raises((size_budget.BudgetError, ValueError), match=message):
        size_budget.group_seconds(report(**groups))


def test_configuration_holds_only_the_size_cells():
    text, cells = size_budget.size_config(ROOT)
    config = tomllib.loads(text)
    assert config["library"]["cells"] == cells
    assert cells and all(name.startswith("size_") for name in cells)
    assert {cell["name"] for cell in config["cell"]} == set(cells)
    assert config["include"] == "signoff/primitives.limits.toml"


def test_a_project_without_size_cells_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "primitives.toml").write_text(
        'include = "x.toml"\n[library]\ncells = ["diff_pair_n"]\nlayout = "a"\nschematic = "b"\nparasitics = "rc"\n')
    with pytest.raises(size_budget.BudgetError, match="no size-corner cell"):
        size_budget.size_config(tmp_path)
