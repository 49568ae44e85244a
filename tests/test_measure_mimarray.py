import re
from pathlib import Path

import pytest

from cusp_cells import simulate
from cusp_cells.design import COUPLING
from cusp_cells.measure import mimarray
from cusp_cells.measure.table import MeasureError, main
from cusp_cells.params import MimParams
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
HEADER = "frequency cp cn cpn cnp"
ACROSS = (2e-15, 1e-15)

# p holds twelve units around four n units in the middle, and the other way round
P_LARGER = MimParams(unit_side=9.0, rows=4, columns=4, assignment=("pppp", "pnnp", "pnnp", "pppp"))
N_FIRST = MimParams(unit_side=9.0, rows=4, columns=4, assignment=("nppn", "pppp", "pppp", "nppn"))


def write_point(folder, halves, across=ACROSS, header=HEADER):
    numbers = " ".join(f"{value:.10e}" for value in [1e7, *halves, *across])
    (folder / mimarray.DATA).write_text(f"{header}\n{numbers}\n")


@pytest.mark.parametrize("error", [0.0, 0.49, -0.49, 0.51, -0.51, 5.0])
def test_ratio_error_of_matched_halves(tmp_path, error):
    write_point(tmp_path, [1e-12 * (1 + error / 100), 1e-12])
    figures = mimarray.measure(tmp_path)
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=1e-6)
    assert (abs(figures["ratio_error_pct"]) > 0.5) == (abs(error) > 0.5)
    assert figures["cn_ff"] == pytest.approx(1000.0)


@pytest.mark.parametrize("params, error", [
    (P_LARGER, 0.51),
    (P_LARGER, -0.51),
    (N_FIRST, 0.51),
    (N_FIRST, -0.51),
])
def test_unequal_halves_in_both_orders(tmp_path, params, error):
    first, second = params.groups
    drawn = params.units(first) / params.units(second)
    measured = {first: 1e-12 * drawn * (1 + error / 100), second: 1e-12}
    write_point(tmp_path, [measured["p"], measured["n"]])
    assert mimarray.measure(tmp_path, params)["ratio_error_pct"] == pytest.approx(error, abs=1e-6)


def test_groups_of_the_test_cell():
    assert COUPLING.groups == ["p", "n"]
    assert COUPLING.units("p") == COUPLING.units("n") == 8


@pytest.mark.parametrize("share", [0.0, 0.5, 0.99, 1.01, 4.5])
@pytest.mark.parametrize("from_p", [True, False])
def test_coupling_just_past_the_limit(tmp_path, share, from_p):
    coupled = 1e-12 * share / 100
    write_point(tmp_path, [1e-12, 1e-12], [coupled, 0.0] if from_p else [0.0, coupled])
    figures = mimarray.measure(tmp_path)
    assert figures["coupling_pct"] == pytest.approx(share, abs=1e-9)
    assert figures["coupling_ff"] == pytest.approx(share * 10, abs=1e-9)
    assert (figures["coupling_pct"] > 1) == (share > 1)


@pytest.mark.parametrize("halves, across, coupling_ff, coupling_pct", [
    # p couples more in fF, n more against its own, smaller half
    ([1.0e-12, 0.8e-12], [9.0e-15, 8.5e-15], 9.0, 8.5 / 0.8 / 10),
    ([0.8e-12, 1.0e-12], [8.5e-15, 9.0e-15], 9.0, 8.5 / 0.8 / 10),
    # the same half couples more on both counts
    ([1.0e-12, 1.0e-12], [9.0e-15, 3.0e-15], 9.0, 0.9),
    ([1.0e-12, 1.0e-12], [3.0e-15, 9.0e-15], 9.0, 0.9),
])
def test_coupling_takes_the_larger_direction_in_both_orders(tmp_path, halves, across, coupling_ff, coupling_pct):
    write_point(tmp_path, halves, across)
    figures = mimarray.measure(tmp_path)
    assert figures["cpn_ff"] == pytest.approx(across[0] * 1e15)
    assert figures["cnp_ff"] == pytest.approx(across[1] * 1e15)
    assert figures["coupling_ff"] == pytest.approx(coupling_ff)
    assert figures["coupling_pct"] == pytest.approx(coupling_pct)


def test_coupling_follows_the_group_order(tmp_path):
    """With n first, cnp is n's coupling and is taken against cn."""
    write_point(tmp_path, [1.0e-12, 0.5e-12], [1.0e-15, 4.0e-15])
    figures = mimarray.measure(tmp_path, N_FIRST)
    assert figures["cnp_ff"] == pytest.approx(4.0)
    assert figures["coupling_pct"] == pytest.approx(0.8)


def test_negative_coupling_fails(tmp_path):
    write_point(tmp_path, [1e-12, 1e-12], [2e-15, -1e-18])
    with pytest.raises(MeasureError, match="coupling of -1e-18 F is negative"):
        mimarray.measure(tmp_path)


@pytest.mark.parametrize("values, reason", [
    ([0.0, 1e-12], "capacitance of 0 F is not positive"),
    ([1e-12, -1e-12], "not positive"),
])
def test_dead_or_reversed_capacitance_fails(tmp_path, values, reason):
    write_point(tmp_path, values)
    with pytest.raises(MeasureError, match=reason):
        mimarray.measure(tmp_path)


def test_bad_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        mimarray.measure(tmp_path)
    write_point(tmp_path, [1e-12], across=[], header="frequency cp")
    with pytest.raises(MeasureError, match="no column cn, cpn, cnp"):
        mimarray.measure(tmp_path)
    write_point(tmp_path, [1e-12, 1e-12], across=[2e-15], header="frequency cp cn cpn")
    with pytest.raises(MeasureError, match="no column cnp"):
        mimarray.measure(tmp_path)
    (tmp_path / mimarray.DATA).write_text(f"{HEADER}\n1e7 9.9e-13 9.9e-13 2e-15\n")
    with pytest.raises(MeasureError, match="4 values under 5 names"):
        mimarray.measure(tmp_path)
    (tmp_path / mimarray.DATA).write_text(f"{HEADER}\n1e7 9.9e-13 9.9e-1x 2e-15 2e-15\n")
    with pytest.raises(MeasureError, match="not a number"):
        mimarray.measure(tmp_path)
    (tmp_path / mimarray.DATA).write_text(f"{HEADER}\n1e7 9.9e-13 9.9e-13 2e-15 2e-1x\n")
    with pytest.raises(MeasureError, match="not a number"):
        mimarray.measure(tmp_path)
    (tmp_path / mimarray.DATA).write_text(f"{HEADER}\n1e7 nan 9.9e-13 2e-15 2e-15\n")
    with pytest.raises(MeasureError, match="not finite"):
        mimarray.measure(tmp_path)
    (tmp_path / mimarray.DATA).write_text(f"{HEADER}\n1e7 9.9e-13 9.9e-13 inf 2e-15\n")
    with pytest.raises(MeasureError, match="not finite"):
        mimarray.measure(tmp_path)
    (tmp_path / mimarray.DATA).write_text(f"{HEADER}\n")
    with pytest.raises(MeasureError, match="at least 1 needed"):
        mimarray.measure(tmp_path)
    row = "9.9e-13 9.9e-13 2e-15 2e-15"
    (tmp_path / mimarray.DATA).write_text(f"{HEADER}\n1e7 {row}\n2e7 {row}\n")
    with pytest.raises(MeasureError, match="2 frequencies"):
        mimarray.measure(tmp_path)
    assert main(mimarray.measure, ["mimarray", str(tmp_path / "nothing")]) == 1


def test_three_groups_are_refused(tmp_path):
    params = MimParams(unit_side=10.0, rows=3, columns=3, assignment=("aba", "ccc", "aba"))
    write_point(tmp_path, [1e-12, 1e-12])
    with pytest.raises(MeasureError, match="3 groups drawn, two expected"):
        mimarray.measure(tmp_path, params)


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


def test_bench_against_the_drawn_area_and_the_kit_model(tmp_path):
    """Stand-in halves of eight cap_cmim units, n's 9.5 um long, with a unit across the halves."""
    area, edge = kit_coefficients()
    assert area == pytest.approx(1.5e-15) and edge == pytest.approx(40e-18)

    hand_p = 8 * unit(9.0, 9.0)
    hand_n = 8 * unit(9.0, 9.5)
    ngspice.run(tmp_path, ROOT / "tests" / "cases" / "mimarray_skewed.sp", ROOT / "benches" / "mimarray.sp")
    figures = mimarray.measure(tmp_path)

    assert figures["cp_ff"] == pytest.approx(hand_p * 1e15, rel=1e-5)
    assert figures["cn_ff"] == pytest.approx(hand_n * 1e15, rel=1e-5)
    assert figures["ratio_error_pct"] == pytest.approx((hand_p / hand_n - 1) * 100, abs=1e-4)
    assert figures["cpn_ff"] == pytest.approx(unit(9.0, 9.0) * 1e15, rel=1e-5)
    assert figures["cnp_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["coupling_pct"] == pytest.approx(unit(9.0, 9.0) / hand_p * 100, rel=1e-5)


def test_coupling_against_known_capacitors_across_the_halves(tmp_path):
    """Matched stand-in halves with ideal capacitors across them, unequal in the two directions."""
    half = 8 * unit(9.0, 9.0)
    ngspice.run(tmp_path, ROOT / "tests" / "cases" / "mimarray_coupled.sp", ROOT / "benches" / "mimarray.sp")
    figures = mimarray.measure(tmp_path)

    assert figures["cp_ff"] == pytest.approx(half * 1e15, rel=1e-5)
    assert figures["cn_ff"] == pytest.approx(half * 1e15, rel=1e-5)
    assert figures["cpn_ff"] == pytest.approx(3.0 + 1.5, rel=1e-5)
    assert figures["cnp_ff"] == pytest.approx(3.0 + 0.5, rel=1e-5)
    assert figures["coupling_ff"] == pytest.approx(4.5, rel=1e-5)
    assert figures["coupling_pct"] == pytest.approx(4.5e-15 / half * 100, rel=1e-5)
