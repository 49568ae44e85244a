from pathlib import Path

import pytest

from cusp_cells import benches
from cusp_cells.cells import CELLS
from cusp_cells.measure import quad
from cusp_cells.measure.table import MeasureError, main
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
HEADER = " ".join(["v-sweep", *quad.columns("lo_quad")])
EVEN = (100.0, 100.0, 100.0, 100.0)


def write_table(folder, quads, step=0.01, phases=(0.0, 1.0)):
    """quads: (name, resistances of ms1 to ms4) each, as the quad bench would see them."""
    header = ["v-sweep"]
    rows = [[phases[0]], [phases[1]]]
    for name, (ms1, ms2, ms3, ms4) in quads:
        header += quad.columns(name)
        rows[0] += [step / ms1, step / ms4, 0.35, 0.35, 0.35 + step, 0.35 + step]
        rows[1] += [step / ms3, step / ms2, 0.35, 0.35, 0.35 + step, 0.35 + step]
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / quad.DATA).write_text("\n".join(lines) + "\n")
    (folder / quad.DRAWN).write_text("".join(f"{name}\n" for name, _ in quads))


@pytest.mark.parametrize("resistances, expected", [
    ((100.0, 100.0, 100.0, 101.01), 1.0075),
    ((101.01, 100.0, 100.0, 100.0), 1.0075),
    ((100.0, 99.0, 100.0, 100.0), 1.0025),
    ((100.0, 100.0, 100.0, 100.0), 0.0),
])
def test_spread(tmp_path, resistances, expected):
    write_table(tmp_path, [("lo_quad", resistances)])
    figures = quad.measure(tmp_path)
    assert figures["ron_spread_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures["lo_quad_ron_spread_pct"] == pytest.approx(expected, abs=1e-3)
    for switch, value in zip(("ms1", "ms2", "ms3", "ms4"), resistances):
        assert figures[f"lo_quad_{switch}_ron_ohm"] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("first, second, larger", [
    ((100.0, 100.0, 100.0, 101.01), (99.0, 100.0, 100.0, 100.0), "first"),
    ((99.0, 100.0, 100.0, 100.0), (100.0, 100.0, 100.0, 101.01), "second"),
    ((100.0, 102.0, 100.0, 100.0), EVEN, "first"),
    (EVEN, (100.0, 100.0, 102.0, 100.0), "second"),
])
def test_largest_spread_of_two_quads_in_either_place(tmp_path, first, second, larger):
    write_table(tmp_path, [("first", first), ("second", second)])
    figures = quad.measure(tmp_path)
    expected = {name: quad.spread(list(values)) for name, values in (("first", first), ("second", second))}
    assert figures["first_ron_spread_pct"] == pytest.approx(expected["first"], rel=1e-9)
    assert figures["second_ron_spread_pct"] == pytest.approx(expected["second"], rel=1e-9)
    assert figures["ron_spread_pct"] == pytest.approx(expected[larger], rel=1e-9)
    assert expected[larger] > min(expected.values())
    assert figures["second_ms1_ron_ohm"] == pytest.approx(second[0], rel=1e-9)


def test_spread_is_the_same_in_either_order():
    assert quad.spread([1.0, 2.0, 3.0]) == quad.spread([3.0, 1.0, 2.0]) == pytest.approx(100.0)
    with pytest.raises(MeasureError, match="fewer than two"):
        quad.spread([1.0])


@pytest.mark.parametrize("text, reason", [
    (None, "quad.dat: no such file"),
    ("", "empty"),
    ("v-sweep i(vmp)\n0 1\n1 1\n", "no column"),
    (f"{HEADER}\n0 1e-4 1e-4 0.35 0.35 0.36 0.36\n", "at least 2 needed"),
    (f"{HEADER}\n0 1e-4 1e-4 0.35 0.35 0.36 0.36\n1 1e-4 x 0.35 0.35 0.36 0.36\n", "not a number"),
    (f"{HEADER}\n0 1e-4 1e-4 0.35 0.35 0.36 0.36\n1 1e-4 0.35 0.35 0.36 0.36\n", "6 values under 7 names"),
    (f"{HEADER}\n0 1e-4 1e-4 0.35 0.35 0.36 0.36\n0.5 1e-4 1e-4 0.35 0.35 0.36 0.36\n", "not exactly 0 then 1"),
    (f"{HEADER}\n0 1e-4 1e-4 0.35 0.35 0.36 0.36\n1 1e-4 1e-4 0.35 0.35 0.36 0.36\n2 1e-4 1e-4 0.35 0.35 0.36 0.36\n",
     "not exactly 0 then 1"),
    (f"{HEADER}\n0 -1e-4 1e-4 0.35 0.35 0.36 0.36\n1 1e-4 1e-4 0.35 0.35 0.36 0.36\n", "lo_quad ms1 .*not a positive"),
    (f"{HEADER}\n0 1e-4 1e-4 0.35 0.35 0.36 0.34\n1 1e-4 1e-4 0.35 0.35 0.36 0.36\n", "lo_quad ms4 .*not a positive"),
])
def test_bad_data_fails(tmp_path, text, reason):
    (tmp_path / quad.DRAWN).write_text("lo_quad\n")
    if text is not None:
        (tmp_path / quad.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        quad.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (None, "quad.drawn: no such file"),
    ("", "no cell"),
    ("lo_quad\nlo_quad\n", "lo_quad is drawn twice"),
    ("lo_quad fingers=4\n", "lo_quad: unexpected drawn fields fingers"),
    ("lo_quad fingers\n", "'fingers' is not KEY=VALUE"),
    ("other_quad\n", "no column i\\(vmp_other_quad\\)"),
])
def test_bad_drawn_file_fails(tmp_path, text, reason):
    write_table(tmp_path, [("lo_quad", EVEN)])
    (tmp_path / quad.DRAWN).unlink()
    if text is not None:
        (tmp_path / quad.DRAWN).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        quad.measure(tmp_path)


def test_command_line(tmp_path, capsys):
    write_table(tmp_path, [("lo_quad", (100.0, 101.0, 99.0, 100.0))])
    assert main(quad.measure, ["quad", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "lo_quad_ms1_ron_ohm = 100", "lo_quad_ms2_ron_ohm = 101", "lo_quad_ms3_ron_ohm = 99",
        "lo_quad_ms4_ron_ohm = 100",
        "lo_quad_ron_spread_pct = 2", "ron_spread_pct = 2", ""]
    assert main(quad.measure, ["quad", str(tmp_path / "nothing")]) == 1


def test_bench_against_known_switches(tmp_path):
    """Ideal switches of known on-resistance through the generated bench, against each value and their spread."""
    deck = tmp_path / "quad.sp"
    deck.write_text(benches.quad_deck([CELLS["lo_quad"]]))
    ngspice.run(tmp_path, ROOT / "tests" / "cases" / "quad_switches.sp", deck)
    figures = quad.measure(tmp_path)
    for switch, value in (("ms1", 100.0), ("ms2", 100.5), ("ms3", 100.0), ("ms4", 101.01)):
        assert figures[f"lo_quad_{switch}_ron_ohm"] == pytest.approx(value, rel=1e-6)
    assert figures["ron_spread_pct"] == pytest.approx(1.01 / 100.3775 * 100, rel=1e-6)


def test_cell_left_out_of_the_drawn_file_fails(tmp_path):
    write_table(tmp_path, [("lo_quad", EVEN), ("other_quad", (100.0, 100.0, 100.0, 150.0))])
    (tmp_path / quad.DRAWN).write_text("lo_quad\n")
    with pytest.raises(MeasureError, match="belongs to no drawn cell"):
        quad.measure(tmp_path)
