import re
import tomllib
from pathlib import Path

import pytest

from cusp_cells.cells import SIZE_CELLS, SIZE_PROBES, Cell
from cusp_cells.params import DUMMIES_MAX, MimParams, MirrorParams, PairParams, QuadParams, SizeError

ROOT = Path(__file__).resolve().parents[1]


def library_cells():
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def ringed_cells():
    text = (ROOT / "Makefile").read_text()
    block = re.search(r"^RINGED := (.*?)(?<!\\)\n", text, re.M | re.S).group(1)
    return block.replace("\\", " ").split()


def test_every_size_cell_is_signed_off():
    listed = library_cells()
    assert all(isinstance(cell, Cell) and cell.name.startswith("size_") for cell in SIZE_CELLS)
    assert [cell.name for cell in SIZE_CELLS if cell.name not in listed] == []


def test_every_size_cell_with_devices_is_ring_checked():
    ringed = ringed_cells()
    missing = [cell.name for cell in SIZE_CELLS if not cell.name.startswith("size_mim") and cell.name not in ringed]
    assert missing == []


def test_table_reaches_both_ends():
    names = [cell.name for cell in SIZE_CELLS]
    assert len(names) == len(set(names)) >= 20
    assert set(SIZE_PROBES) <= set(names)
    for kind in ("pair", "mirror"):
        assert {f"size_{kind}_n", f"size_{kind}_p"} <= {name[:len(f"size_{kind}_n")] for name in names}
    assert {"size_quad_smallest", "size_quad_largest", "size_ring_p_narrow", "size_ring_n_wide"} <= set(names)


def of_kind(kind):
    return [cell.params for cell in SIZE_CELLS if isinstance(cell.params, kind)]


def test_parameter_sets_reach_both_ends():
    for kind in (PairParams, MirrorParams, QuadParams):
        sets = of_kind(kind)
        assert min(params.finger_w for params in sets) == 0.15
        assert min(params.length for params in sets) == 0.13 and max(params.length for params in sets) >= 2.0
        assert min(params.dummies_per_end for params in sets) == 0
    for kind in (PairParams, QuadParams):
        assert max(params.dummies_per_end for params in of_kind(kind)) == DUMMIES_MAX
    assert {params.device for params in of_kind(PairParams)} == {"nmos", "pmos"}
    mirrors = of_kind(MirrorParams)
    assert {len(params.ratios) - 1 for params in mirrors} == {2, 5} and max(max(p.ratios) for p in mirrors) == 6
    arrays = of_kind(MimParams)
    assert any(params.rows != params.columns for params in arrays)
    assert any(params.dummy_rings == 0 for params in arrays)


def test_smallest_mim_is_the_smallest_accepted():
    smallest = next(cell.params for cell in SIZE_CELLS if cell.name == "size_mim_smallest")
    assert smallest.unit_side == min(params.unit_side for params in of_kind(MimParams))
    with pytest.raises(SizeError):
        MimParams(round(smallest.unit_side - 0.005, 3), smallest.rows, smallest.columns, smallest.assignment,
                  smallest.dummy_rings)
