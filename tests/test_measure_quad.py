from pathlib import Path

import pytest

from cusp_cells.measure import quad
from cusp_cells.measure.table import MeasureError
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]


def write_table(folder, resistances, step=0.01, phases=(0.0, 1.0)):
    """resistances of ms1 to ms4, as the quad bench would see them."""
    ms1, ms2, ms3, ms4 = resistances
    rows = [
        (phases[0], step / ms1, step / ms4),
        (phases[1], step / ms3, step / ms2),
    ]
    lines = [" ".join(quad.COLUMNS)]
    for phase, current_p, current_n in rows:
        lines.append(f"{phase} {current_p:.12e} {current_n:.12e} 0.35 0.35 {0.35 + step} {0.35 + step}")
    (folder / quad.DATA).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("resistances, expected", [
    ((100.0, 100.0, 100.0, 101.01), 1.0075),
    ((101.01, 100.0, 100.0, 100.0), 1.0075),
    ((100.0, 99.0, 100.0, 100.0), 1.0025),
    ((100.0, 100.0, 100.0, 100.0), 0.0),
])
def test_spread(tmp_path, resistances, expected):
    write_table(tmp_path, resistances)
    figures = quad.measure(tmp_path)
    assert figures["ron_spread_pct"] == pytest.approx(expected, abs=1e-3)
    for switch, value in zip(("ms1", "ms2", "ms3", "ms4"), resistances):
        assert figures[f"{switch}_ron_ohm"] == pytest.approx(value, rel=1e-9)


def test_spread_is_the_same_in_either_order():
    assert quad.spread([1.0, 2.0, 3.0]) == quad.spread([3.0, 1.0, 2.0]) == pytest.approx(100.0)
    with pytest.raises(MeasureError, match="fewer than two"):
        quad.spread([1.0])


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("v-sweep i(vmp)\n0 1\n1 1\n", "no column"),
    (" ".join(quad.COLUMNS) + "\n0 1e-4 1e-4 0.35 0.35 0.36 0.36\n", "at least 2 needed"),
    (" ".join(quad.COLUMNS) + "\n0 1e-4 1e-4 0.35 0.35 0.36 0.36\n1 1e-4 x 0.35 0.35 0.36 0.36\n", "not a number"),
    (" ".join(quad.COLUMNS) + "\n0 1e-4 1e-4 0.35 0.35 0.36 0.36\n0.5 1e-4 1e-4 0.35 0.35 0.36 0.36\n", "not exactly 0 then 1"),
    (" ".join(quad.COLUMNS) + "\n0 -1e-4 1e-4 0.35 0.35 0.36 0.36\n1 1e-4 1e-4 0.35 0.35 0.36 0.36\n", "not a positive pair"),
])
def test_bad_input_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / quad.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        quad.measure(tmp_path)


def test_bench_against_known_switches(tmp_path):
    """Ideal switches of known on-resistance through the real bench, against each value and their spread."""
    ngspice.run(tmp_path, ROOT / "tests" / "cases" / "quad_switches.sp", ROOT / "benches" / "quad.sp")
    figures = quad.measure(tmp_path)
    for switch, value in (("ms1", 100.0), ("ms2", 100.5), ("ms3", 100.0), ("ms4", 101.01)):
        assert figures[f"{switch}_ron_ohm"] == pytest.approx(value, rel=1e-6)
    assert figures["ron_spread_pct"] == pytest.approx(1.01 / 100.3775 * 100, rel=1e-6)
