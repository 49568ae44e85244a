import re
from pathlib import Path

import pytest

from cusp_cells import benches, mim_array, simulate
from cusp_cells.cells import CELLS
from cusp_cells.design import COUPLING
from cusp_cells.measure import mimarray
from cusp_cells.measure.table import MeasureError, main
from cusp_cells.params import MimParams
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
HALVES = {"p": 8, "n": 8}
ACROSS = (2e-15, 1e-15)
HEADER = "frequency c1_mim_array x1to2_mim_array c2_mim_array x2to1_mim_array"

# p holds twelve units around four n units in the middle, and the other way round
P_LARGER = MimParams(unit_side=9.0, rows=4, columns=4, assignment=("pppp", "pnnp", "pnnp", "pppp"))
N_FIRST = MimParams(unit_side=9.0, rows=4, columns=4, assignment=("nppn", "pppp", "pppp", "nppn"))
THREE = MimParams(unit_side=10.0, rows=3, columns=3, assignment=("aba", "bcb", "aba"))


def write_arrays(folder, arrays):
    """arrays: (name, units, own, across) each, units and own by group and across by (group, other) in F."""
    names, values, lines = ["frequency"], [1e7], []
    for name, units, own, across in arrays:
        number = {group: index for index, group in enumerate(units, start=1)}
        for group in units:
            names.append(f"c{number[group]}_{name}")
            values.append(own[group])
            for other in units:
                if other != group:
                    names.append(f"x{number[group]}to{number[other]}_{name}")
                    values.append(across.get((group, other), 0.0))
        lines.append(" ".join([name] + [f"{group}={count}" for group, count in units.items()]))
    (folder / mimarray.DATA).write_text(" ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")
    (folder / mimarray.DRAWN).write_text("\n".join(lines) + "\n")


def halves(p, n, across=ACROSS, name="mim_array"):
    return name, HALVES, {"p": p, "n": n}, {("p", "n"): across[0], ("n", "p"): across[1]}


def write_point(folder, p, n, across=ACROSS):
    write_arrays(folder, [halves(p, n, across)])


@pytest.mark.parametrize("error", [0.0, 0.49, -0.49, 0.51, -0.51, 5.0])
def test_ratio_error_of_matched_halves(tmp_path, error):
    write_point(tmp_path, 1e-12 * (1 + error / 100), 1e-12)
    figures = mimarray.measure(tmp_path)
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=1e-6)
    assert figures["mim_array_ratio_error_pct"] == pytest.approx(error, abs=1e-6)
    assert (abs(figures["ratio_error_pct"]) > 0.5) == (abs(error) > 0.5)
    assert figures["mim_array_cn_ff"] == pytest.approx(1000.0)


@pytest.mark.parametrize("params, error", [
    (P_LARGER, 0.51),
    (P_LARGER, -0.51),
    (N_FIRST, 0.51),
    (N_FIRST, -0.51),
])
def test_unequal_halves_in_both_orders(tmp_path, params, error):
    first, second = params.groups
    units = {group: params.units(group) for group in params.groups}
    own = {first: 1e-12 * units[first] / units[second] * (1 + error / 100), second: 1e-12}
    write_arrays(tmp_path, [("mim_array", units, own, {})])
    assert mimarray.measure(tmp_path)["ratio_error_pct"] == pytest.approx(error, abs=1e-6)


def test_groups_of_the_test_cell():
    assert COUPLING.groups == ["p", "n"]
    assert COUPLING.units("p") == COUPLING.units("n") == 8


@pytest.mark.parametrize("share", [0.0, 0.5, 0.99, 1.01, 4.5])
@pytest.mark.parametrize("from_p", [True, False])
def test_coupling_just_past_the_limit(tmp_path, share, from_p):
    coupled = 1e-12 * share / 100
    write_point(tmp_path, 1e-12, 1e-12, [coupled, 0.0] if from_p else [0.0, coupled])
    figures = mimarray.measure(tmp_path)
    assert figures["coupling_pct"] == pytest.approx(share, abs=1e-9)
    assert figures["coupling_ff"] == pytest.approx(share * 10, abs=1e-9)
    assert (figures["coupling_pct"] > 1) == (share > 1)


@pytest.mark.parametrize("own, across, coupling_ff, coupling_pct", [
    # p couples more in fF, n more against its own, smaller half
    ([1.0e-12, 0.8e-12], [9.0e-15, 8.5e-15], 9.0, 8.5 / 0.8 / 10),
    ([0.8e-12, 1.0e-12], [8.5e-15, 9.0e-15], 9.0, 8.5 / 0.8 / 10),
    # the same half couples more on both counts
    ([1.0e-12, 1.0e-12], [9.0e-15, 3.0e-15], 9.0, 0.9),
    ([1.0e-12, 1.0e-12], [3.0e-15, 9.0e-15], 9.0, 0.9),
])
def test_coupling_takes_the_larger_direction_in_both_orders(tmp_path, own, across, coupling_ff, coupling_pct):
    write_point(tmp_path, *own, across)
    figures = mimarray.measure(tmp_path)
    assert figures["mim_array_cp_to_n_ff"] == pytest.approx(across[0] * 1e15)
    assert figures["mim_array_cn_to_p_ff"] == pytest.approx(across[1] * 1e15)
    assert figures["coupling_ff"] == pytest.approx(coupling_ff)
    assert figures["coupling_pct"] == pytest.approx(coupling_pct)


def test_coupling_follows_the_group_order(tmp_path):
    """With n first, cn_to_p is n's coupling and is taken against cn."""
    units = {group: N_FIRST.units(group) for group in N_FIRST.groups}
    across = {("n", "p"): 4.0e-15, ("p", "n"): 1.0e-15}
    write_arrays(tmp_path, [("mim_array", units, {"n": 0.5e-12, "p": 1.0e-12}, across)])
    figures = mimarray.measure(tmp_path)
    assert figures["mim_array_cn_to_p_ff"] == pytest.approx(4.0)
    assert figures["coupling_pct"] == pytest.approx(0.8)


# own capacitances of three groups drawn a=4, b=4, c=1 with the ratio error of b and c against a
THREE_UNITS = {"a": 4, "b": 4, "c": 1}


def three(error_b, error_c, across=None, name="mim_three"):
    own = {"a": 4e-12, "b": 4e-12 / (1 + error_b / 100), "c": 1e-12 / (1 + error_c / 100)}
    return name, THREE_UNITS, own, across or {}


@pytest.mark.parametrize("error_b, error_c, worst", [
    (0.51, -0.49, 0.51),
    (-0.49, 0.51, 0.51),
    (-0.51, 0.49, -0.51),
    (0.49, -0.51, -0.51),
    (0.0, 0.0, 0.0),
])
def test_worst_ratio_of_three_groups_against_the_first(tmp_path, error_b, error_c, worst):
    write_arrays(tmp_path, [three(error_b, error_c)])
    figures = mimarray.measure(tmp_path)
    assert figures["mim_three_ratio_error_pct"] == pytest.approx(worst, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)
    assert figures["mim_three_cc_ff"] == pytest.approx(1000.0 / (1 + error_c / 100))


@pytest.mark.parametrize("pair", [("a", "b"), ("b", "a"), ("a", "c"), ("c", "a"), ("b", "c"), ("c", "b")])
def test_coupling_of_three_groups_is_the_largest_share_of_every_ordered_pair(tmp_path, pair):
    """The pair named couples 1.01 % of its first group, every other pair 0.99 % of its own."""
    own = three(0.0, 0.0)[2]
    across = {(group, other): own[group] * (1.01 if (group, other) == pair else 0.99) / 100
              for group in own for other in own if other != group}
    write_arrays(tmp_path, [("mim_three", THREE_UNITS, own, across)])
    figures = mimarray.measure(tmp_path)
    assert figures["coupling_pct"] == pytest.approx(1.01, abs=1e-9)
    assert figures["coupling_ff"] == pytest.approx(max(across.values()) * 1e15)
    assert figures[f"mim_three_c{pair[0]}_to_{pair[1]}_ff"] == pytest.approx(across[pair] * 1e15)


@pytest.mark.parametrize("first_error, second_error, worst", [
    (0.51, -0.49, 0.51),
    (-0.49, 0.51, 0.51),
    (-0.51, 0.49, -0.51),
    (0.49, -0.51, -0.51),
])
def test_worst_ratio_of_two_arrays_in_either_place(tmp_path, first_error, second_error, worst):
    write_arrays(tmp_path, [halves(1e-12 * (1 + first_error / 100), 1e-12, name="first"),
                            three(second_error, 0.0, name="second")])
    figures = mimarray.measure(tmp_path)
    assert figures["first_ratio_error_pct"] == pytest.approx(first_error, abs=1e-6)
    assert figures["second_ratio_error_pct"] == pytest.approx(second_error, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("first_share, second_share", [(1.01, 0.99), (0.99, 1.01)])
def test_largest_coupling_of_two_arrays_in_either_place(tmp_path, first_share, second_share):
    write_arrays(tmp_path, [halves(1e-12, 1e-12, (first_share * 1e-14, 0.0), name="first"),
                            three(0.0, 0.0, {("c", "b"): second_share * 1e-14}, name="second")])
    figures = mimarray.measure(tmp_path)
    assert figures["first_coupling_pct"] == pytest.approx(first_share)
    assert figures["second_coupling_pct"] == pytest.approx(second_share)
    assert figures["coupling_pct"] == pytest.approx(1.01)
    assert figures["coupling_ff"] == pytest.approx(10.1)


def test_every_capacitance_has_a_figure_of_its_own(tmp_path):
    units = {"a": 1, "b": 1, "ab": 1}
    own = {group: 1e-12 for group in units}
    across = {(group, other): 1e-15 * (index + 1) for index, (group, other) in
              enumerate((group, other) for group in units for other in units if other != group)}
    write_arrays(tmp_path, [("m", units, own, across)])
    figures = mimarray.measure(tmp_path)
    assert len([name for name in figures if re.fullmatch(r"m_c[ab]+(_to_[ab]+)?_ff", name)]) == 9
    assert figures["m_cab_ff"] == pytest.approx(1000.0)
    assert figures["m_ca_to_b_ff"] == pytest.approx(1.0)


def test_negative_coupling_fails(tmp_path):
    write_point(tmp_path, 1e-12, 1e-12, [2e-15, -1e-18])
    with pytest.raises(MeasureError, match="mim_array: a coupling of -1e-18 F is negative"):
        mimarray.measure(tmp_path)


@pytest.mark.parametrize("values, reason", [
    ([0.0, 1e-12], "mim_array: a capacitance of 0 F is not positive"),
    ([1e-12, -1e-12], "capacitance of -1e-12 F is not positive"),
])
def test_dead_or_reversed_capacitance_fails(tmp_path, values, reason):
    write_point(tmp_path, *values)
    with pytest.raises(MeasureError, match=reason):
        mimarray.measure(tmp_path)


def test_reversed_third_group_fails(tmp_path):
    name, units, own, across = three(0.0, 0.0)
    write_arrays(tmp_path, [(name, units, own | {"c": -1e-12}, across)])
    with pytest.raises(MeasureError, match="mim_three: a capacitance of -1e-12 F is not positive"):
        mimarray.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (None, "mimarray.dat: no such file"),
    ("", "empty"),
    ("frequency c1_mim_array\n1e7 1e-12\n", "no column x1to2_mim_array, c2_mim_array, x2to1_mim_array"),
    ("frequency c1_mim_array x1to2_mim_array c2_mim_array\n1e7 1e-12 2e-15 1e-12\n", "no column x2to1_mim_array"),
    ("frequency cp cn cpn cnp\n1e7 1e-12 1e-12 2e-15 2e-15\n", "no column c1_mim_array"),
    (f"{HEADER}\n1e7 9.9e-13 9.9e-13 2e-15\n", "4 values under 5 names"),
    (f"{HEADER}\n1e7 9.9e-13 2e-15 9.9e-1x 2e-15\n", "not a number"),
    (f"{HEADER}\n1e7 9.9e-13 2e-15 9.9e-13 2e-1x\n", "not a number"),
    (f"{HEADER}\n1e7 nan 2e-15 9.9e-13 2e-15\n", "not finite"),
    (f"{HEADER}\n1e7 9.9e-13 inf 9.9e-13 2e-15\n", "not finite"),
    (f"{HEADER}\n", "at least 1 needed"),
    (f"{HEADER}\n1e7 9.9e-13 2e-15 9.9e-13 2e-15\n2e7 9.9e-13 2e-15 9.9e-13 2e-15\n", "2 frequencies"),
])
def test_bad_data_fails(tmp_path, text, reason):
    (tmp_path / mimarray.DRAWN).write_text("mim_array p=8 n=8\n")
    if text is not None:
        (tmp_path / mimarray.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        mimarray.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (None, "mimarray.drawn: no such file"),
    ("", "no cell"),
    ("mim_array p=8\n", "mim_array: 1 groups drawn, at least two expected"),
    ("mim_array\n", "mim_array: 0 groups drawn"),
    ("mim_array p=8 n=0\n", "mim_array: n=0 is not a positive whole number"),
    ("mim_array p=8 n=-8\n", "n=-8 is not a positive whole number"),
    ("mim_array p=8.5 n=8\n", "p=8.5 is not a positive whole number"),
    ("mim_array p=8 n=x\n", "n=x is not a positive whole number"),
    ("mim_array p=8 n=8 p=8\n", "p is given twice"),
    ("mim_array p=8 n8\n", "'n8' is not KEY=VALUE"),
    ("mim_array p=8 n=8\nmim_array p=8 n=8\n", "mim_array is drawn twice"),
    ("mim_array p=8 n=8 q=8\n", "no column x1to3_mim_array"),
])
def test_bad_drawn_file_fails(tmp_path, text, reason):
    write_point(tmp_path, 1e-12, 1e-12)
    (tmp_path / mimarray.DRAWN).unlink()
    if text is not None:
        (tmp_path / mimarray.DRAWN).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        mimarray.measure(tmp_path)


def test_command_line(tmp_path, capsys):
    write_point(tmp_path, 1.01e-12, 1e-12, (2e-15, 5e-15))
    assert main(mimarray.measure, ["mimarray", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "mim_array_cp_ff = 1010", "mim_array_cn_ff = 1000", "mim_array_cp_to_n_ff = 2", "mim_array_cn_to_p_ff = 5",
        "mim_array_ratio_error_pct = 1", "mim_array_coupling_ff = 5", "mim_array_coupling_pct = 0.5",
        "ratio_error_pct = 1", "coupling_ff = 5", "coupling_pct = 0.5", ""]
    assert main(mimarray.measure, ["mimarray", str(tmp_path / "nothing")]) == 1


def kit_coefficients():
    """cap_cmim's area (F/um2) and edge (F/um) coefficients at the typical corner, from the kit's model files."""
    corner = (simulate.models() / "cornerCAP.lib").read_text()
    section = re.search(r"(?ims)^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corner)[1]
    area = float(re.search(r"(?im)^\.param cap_carea\s*=\s*(\S+)", section)[1])
    model = (simulate.models() / "capacitors_mod.lib").read_text()
    edge = float(re.search(r"(?i)\.model cmim_core C \(.*\bCJSW=([0-9.eE+-]+)", model)[1])
    return area, edge


def unit(w, l):
    area, edge = kit_coefficients()
    return area * w * l + edge * 2 * (w + l)


def run_bench(folder, cells, *stand_ins):
    deck = folder / "mimarray.sp"
    deck.write_text(benches.mim_deck(cells))
    ngspice.run(folder / "run", *(ROOT / "tests" / "cases" / stand_in for stand_in in stand_ins), deck)
    return mimarray.measure(folder / "run")


def test_bench_against_the_drawn_area_and_the_kit_model(tmp_path):
    """Stand-in halves of eight cap_cmim units, n's 9.5 um long, with a unit across the halves."""
    area, edge = kit_coefficients()
    assert area == pytest.approx(1.5e-15) and edge == pytest.approx(40e-18)

    hand_p = 8 * unit(9.0, 9.0)
    hand_n = 8 * unit(9.0, 9.5)
    figures = run_bench(tmp_path, [CELLS["mim_array"]], "mimarray_skewed.sp")

    assert figures["mim_array_cp_ff"] == pytest.approx(hand_p * 1e15, rel=1e-5)
    assert figures["mim_array_cn_ff"] == pytest.approx(hand_n * 1e15, rel=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx((hand_p / hand_n - 1) * 100, abs=1e-4)
    assert figures["mim_array_cp_to_n_ff"] == pytest.approx(unit(9.0, 9.0) * 1e15, rel=1e-5)
    assert figures["mim_array_cn_to_p_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["coupling_pct"] == pytest.approx(unit(9.0, 9.0) / hand_p * 100, rel=1e-5)


def test_coupling_against_known_capacitors_across_the_halves(tmp_path):
    """Matched stand-in halves with ideal capacitors across them, unequal in the two directions."""
    half = 8 * unit(9.0, 9.0)
    figures = run_bench(tmp_path, [CELLS["mim_array"]], "mimarray_coupled.sp")

    assert figures["mim_array_cp_ff"] == pytest.approx(half * 1e15, rel=1e-5)
    assert figures["mim_array_cn_ff"] == pytest.approx(half * 1e15, rel=1e-5)
    assert figures["mim_array_cp_to_n_ff"] == pytest.approx(3.0 + 1.5, rel=1e-5)
    assert figures["mim_array_cn_to_p_ff"] == pytest.approx(3.0 + 0.5, rel=1e-5)
    assert figures["coupling_ff"] == pytest.approx(4.5, rel=1e-5)
    assert figures["coupling_pct"] == pytest.approx(4.5e-15 / half * 100, rel=1e-5)


def test_three_groups_beside_two_against_the_kit_model(tmp_path):
    """A three-group stand-in of cap_cmim units ahead of the two-group one with ideal capacitors across its halves,
    so that the bench drives three groups in turn while the second array has only two."""
    assert THREE.groups == ["a", "b", "c"] and [THREE.units(group) for group in THREE.groups] == [4, 4, 1]
    hand = {"a": 4 * unit(10.0, 10.0), "b": 4 * unit(10.0, 10.5), "c": unit(10.0, 9.5)}
    half = 8 * unit(9.0, 9.0)
    figures = run_bench(tmp_path, [mim_array(THREE, name="mim_three"), CELLS["mim_array"]],
                        "mimarray_three.sp", "mimarray_coupled.sp")

    for group, value in hand.items():
        assert figures[f"mim_three_c{group}_ff"] == pytest.approx(value * 1e15, rel=1e-5)
    across = {"ab": 3.0, "ba": 3.0, "ac": 0.0, "ca": 1.5, "bc": 0.0, "cb": 0.0}
    for pair, value in across.items():
        assert figures[f"mim_three_c{pair[0]}_to_{pair[1]}_ff"] == pytest.approx(value, rel=1e-5, abs=1e-9)
    errors = {group: (hand["a"] / hand[group] * THREE.units(group) / 4 - 1) * 100 for group in ("b", "c")}
    assert errors["b"] < 0 < errors["c"] and abs(errors["b"]) < errors["c"]
    assert figures["mim_three_ratio_error_pct"] == pytest.approx(errors["c"], rel=1e-5)
    assert figures["mim_three_coupling_ff"] == pytest.approx(3.0, rel=1e-5)
    assert figures["mim_three_coupling_pct"] == pytest.approx(1.5e-15 / hand["c"] * 100, rel=1e-5)

    assert figures["mim_array_cp_ff"] == pytest.approx(half * 1e15, rel=1e-5)
    assert figures["mim_array_cn_ff"] == pytest.approx(half * 1e15, rel=1e-5)
    assert figures["mim_array_cp_to_n_ff"] == pytest.approx(4.5, rel=1e-5)
    assert figures["mim_array_cn_to_p_ff"] == pytest.approx(3.5, rel=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx(errors["c"], rel=1e-5)
    assert figures["coupling_ff"] == pytest.approx(4.5, rel=1e-5)
    assert figures["coupling_pct"] == pytest.approx(1.5e-15 / hand["c"] * 100, rel=1e-5)


def test_cell_left_out_of_the_drawn_file_fails(tmp_path):
    write_arrays(tmp_path, [halves(1e-12, 1e-12), halves(1e-12, 2e-12, name="other_array")])
    (tmp_path / mimarray.DRAWN).write_text("mim_array p=8 n=8\n")
    with pytest.raises(MeasureError, match="belongs to no drawn cell"):
        mimarray.measure(tmp_path)


def test_figure_names_that_clash_fail(tmp_path):
    units = {"a_to_b": 1, "a": 1, "b": 1}
    write_arrays(tmp_path, [("m", units, {group: 1e-12 for group in units}, {})])
    with pytest.raises(MeasureError, match="two figures are named m_ca_to_b_ff"):
        mimarray.measure(tmp_path)
