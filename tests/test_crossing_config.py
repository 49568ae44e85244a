import importlib.util
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSING = tomllib.loads((ROOT / "signoff" / "mixer_crossing.toml").read_text())
MIXER = tomllib.loads((ROOT / "signoff" / "mixer.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_the_specification_corners_are_those_of_the_limits():
    corners = {corner["name"]: corner for corner in CROSSING["corner"]}
    for corner in LIMITS["corner"]:
        assert corners.pop(corner["name"]) == corner
    assert list(corners) == ["ss_cold_wcs"]


def test_the_crossing_is_that_of_the_crossings_study():
    corner = next(corner for corner in CROSSING["corner"] if corner["name"] == "ss_cold_wcs")
    study = next(entry for entry in crossings.CROSSINGS if entry["name"] == "ss_cold_wcs")
    assert corner == {"name": "ss_cold_wcs", **{key: study[key] for key in ("process", "vdd", "temp", "res", "cap")}}


def test_each_row_runs_at_the_crossing_alone_with_the_mixer_limit():
    rows = {row["name"]: row for row in LIMITS["spec"] + MIXER["spec"]}
    assert [row["name"] for row in CROSSING["spec"]] == ["enable_settle", "oxide_stress_enable"]
    for row in CROSSING["spec"]:
        assert row["corners"] == ["ss_cold_wcs"]
        mixer = rows[row["name"]]
        assert {key: row.get(key) for key in ("figure", "min", "max", "unit")} == \
            {key: mixer.get(key) for key in ("figure", "min", "max", "unit")}


def test_the_bench_and_cell_are_the_mixer_ones():
    assert CROSSING["bench"] == [bench for bench in MIXER["bench"] if bench["name"] == "enable"]
    cell = dict(MIXER["cell"][0])
    cell.pop("lef")
    assert CROSSING["cell"] == [cell]
