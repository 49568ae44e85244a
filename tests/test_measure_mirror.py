from pathlib import Path

import pytest

from cusp_cells import benches, current_mirror
from cusp_cells.cells import CELLS
from cusp_cells.design import BIAS_MIRROR
from cusp_cells.measure import mirror
from cusp_cells.measure.table import MeasureError, main
from cusp_cells.params import MirrorParams
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
HEADER = ("vdd i(vsref_current_mirror) i(vout1_current_mirror) i(vout2_current_mirror) "
          "i(vout3_current_mirror) i(vout4_current_mirror)")
DRAWN = "current_mirror device=pmos ref=1 out1=1 out2=5 out3=2 out4=2\n"
ROW = "1.2 2.5e-05 2.5e-05 1.25e-04 5.0e-05 5.0e-05"

# an NMOS mirror whose reference is two units
NMOS_MIRROR = MirrorParams("nmos", 2.0, 0.5, (2, 1, 4), unit_fingers=1)


def write_point(folder, mirrors):
    """mirrors: (name, device, ratios, reference, outputs) each, at one operating point."""
    names, values, lines = ["vdd"], [1.2], []
    for name, device, ratios, reference, outputs in mirrors:
        names += [f"i(vsref_{name})"] + [f"i(vout{index}_{name})" for index in range(1, len(outputs) + 1)]
        values += [reference, *outputs]
        groups = ["ref"] + [f"out{index}" for index in range(1, len(ratios))]
        drawn = [f"{group}={ratio}" for group, ratio in zip(groups, ratios)]
        lines.append(" ".join([name, f"device={device}", *drawn]))
    (folder / mirror.DATA).write_text(" ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")
    (folder / mirror.DRAWN).write_text("\n".join(lines) + "\n")


def currents(errors, ratios=BIAS_MIRROR.ratios, reference=25e-6):
    return [reference * ratio / ratios[0] * (1 + error / 100) for ratio, error in zip(ratios[1:], errors)]


def bias_mirror(errors, name="current_mirror", reference=25e-6):
    return (name, "pmos", BIAS_MIRROR.ratios, reference, currents(errors, reference=reference))


@pytest.mark.parametrize("errors, worst", [
    ([1.5, -1.9, 0.2, 0.1], -1.9),
    ([-1.9, 1.5, 0.2, 0.1], -1.9),
    ([0.2, 1.5, 0.1, 2.01], 2.01),
    ([-2.01, 0.2, 1.5, 0.1], -2.01),
    ([0.0, 0.0, 0.0, 0.0], 0.0),
])
def test_worst_output_is_judged(tmp_path, errors, worst):
    write_point(tmp_path, [bias_mirror(errors)])
    figures = mirror.measure(tmp_path)
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)
    assert figures["current_mirror_ratio_error_pct"] == pytest.approx(worst, abs=1e-6)
    for index, error in enumerate(errors, start=1):
        assert figures[f"current_mirror_out{index}_error_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [
    ([2.01, 0.0, 0.0, 0.0], [0.0, -1.99, 0.0, 0.0], 2.01),
    ([0.0, -1.99, 0.0, 0.0], [2.01, 0.0, 0.0, 0.0], 2.01),
    ([0.0, 0.0, 0.0, -3.0], [0.0, 0.0, 2.9, 0.0], -3.0),
    ([0.0, 0.0, 2.9, 0.0], [0.0, 0.0, 0.0, -3.0], -3.0),
])
def test_worst_of_two_mirrors_in_either_place(tmp_path, first, second, worst):
    write_point(tmp_path, [bias_mirror(first, "first"), bias_mirror(second, "second", reference=11e-6)])
    figures = mirror.measure(tmp_path)
    assert figures["first_ratio_error_pct"] == pytest.approx(max(first, key=abs), abs=1e-6)
    assert figures["second_ratio_error_pct"] == pytest.approx(max(second, key=abs), abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_worst_keeps_the_first_of_equal_sizes():
    assert mirror.worst([1.0, -1.0]) == 1.0
    assert mirror.worst([-1.0, 1.0]) == -1.0


@pytest.mark.parametrize("errors", [[0.0, 0.0], [1.01, -0.99], [-0.99, 1.01]])
def test_reference_of_two_units(tmp_path, errors):
    outputs = currents(errors, NMOS_MIRROR.ratios, 20e-6)
    write_point(tmp_path, [("mirror_nmos", "nmos", NMOS_MIRROR.ratios, 20e-6, outputs)])
    figures = mirror.measure(tmp_path)
    assert figures["mirror_nmos_out1_error_pct"] == pytest.approx(errors[0], abs=1e-6)
    assert figures["mirror_nmos_out2_error_pct"] == pytest.approx(errors[1], abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(max(errors, key=abs), abs=1e-6)


def test_drawn_ratios_are_read_from_the_drawn_file(tmp_path):
    """Currents that a mirror of ratios 1, 1, 1 would pass, read as one of 2, 1, 4."""
    write_point(tmp_path, [("mirror_nmos", "nmos", (1, 1, 1), 20e-6, [20e-6, 20e-6])])
    assert mirror.measure(tmp_path)["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    write_point(tmp_path, [("mirror_nmos", "nmos", (2, 1, 4), 20e-6, [20e-6, 20e-6])])
    figures = mirror.measure(tmp_path)
    assert figures["mirror_nmos_out1_error_pct"] == pytest.approx(100.0, abs=1e-9)
    assert figures["mirror_nmos_out2_error_pct"] == pytest.approx(-50.0, abs=1e-9)
    assert figures["ratio_error_pct"] == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("reference, outputs, reason", [
    (0.0, [25e-6, 125e-6, 50e-6, 50e-6], "current_mirror: the reference current 0 A is not positive"),
    (-25e-6, [25e-6, 125e-6, 50e-6, 50e-6], "reference current -2.5e-05 A is not positive"),
    (25e-6, [-25e-6, 125e-6, 50e-6, 50e-6], "current_mirror: an output current of -2.5e-05 A is not positive"),
    (25e-6, [25e-6, 125e-6, 50e-6, 0.0], "an output current of 0 A is not positive"),
])
def test_swapped_or_dead_currents_fail(tmp_path, reference, outputs, reason):
    write_point(tmp_path, [("current_mirror", "pmos", BIAS_MIRROR.ratios, reference, outputs)])
    with pytest.raises(MeasureError, match=reason):
        mirror.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("vdd i(vsref_current_mirror) i(vout1_current_mirror) i(vout2_current_mirror) "
     "i(vout3_current_mirror)\n1.2 2.5e-05 2.5e-05 1.25e-04 5.0e-05\n",
     "no column i\\(vout4_current_mirror\\)"),
    ("vdd i(vsref) i(vout1) i(vout2) i(vout3) i(vout4)\n" + ROW + "\n", "no column i\\(vsref_current_mirror\\)"),
    (f"{HEADER}\n1.2 2.5e-05 2.5e-05 1.25e-04 5.0e-05 5.0e-0x\n", "not a number"),
    (f"{HEADER}\n1.2 2.5e-05 2.5e-05 1.25e-04 5.0e-05\n", "5 values under 6 names"),
    (f"{HEADER}\n1.2 2.5e-05 inf 1.25e-04 5.0e-05 5.0e-05\n", "not finite"),
    (f"{HEADER}\n", "at least 1 needed"),
    ("", "empty"),
    (f"{HEADER}\n{ROW}\n{ROW}\n", "2 operating points"),
])
def test_bad_data_fails(tmp_path, text, reason):
    (tmp_path / mirror.DRAWN).write_text(DRAWN)
    if text is not None:
        (tmp_path / mirror.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        mirror.measure(tmp_path)


@pytest.mark.parametrize("line, reason", [
    (None, "mirror.drawn: no such file"),
    ("", "no cell"),
    ("current_mirror device=pmos ref=1 out1=1 out2=5 out3=2 out4=2 out1=1", "out1 is given twice"),
    ("current_mirror device=pmos ref=1 out1=1 out2 out3=2 out4=2", "'out2' is not KEY=VALUE"),
    ("current_mirror device=pmos ref=1 out1=1 out2=0 out3=2 out4=2", "current_mirror: out2=0 is not a positive whole"),
    ("current_mirror device=pmos ref=-1 out1=1 out2=5 out3=2 out4=2", "ref=-1 is not a positive whole number"),
    ("current_mirror device=pmos ref=1 out1=1.5 out2=5 out3=2 out4=2", "out1=1.5 is not a positive whole number"),
    ("current_mirror device=pmos ref=1 out1=1 out2=5 out3=2 out4=x", "out4=x is not a positive whole number"),
    ("current_mirror device=pmos ref=1 out2=5 out1=1 out3=2 out4=2", "drawn groups ref out2 out1 out3 out4, not ref"),
    ("current_mirror device=pmos out1=1 ref=1 out2=5 out3=2 out4=2", "drawn groups out1 ref out2 out3 out4"),
    ("current_mirror device=pmos ref=1 out1=1 out2=5 out4=2 out3=2", "not ref, out1, out2"),
    ("current_mirror device=pmos ref=1 out1=1 out2=5 out3=2 out5=2", "not ref, out1, out2"),
    ("current_mirror device=pmos ref=1", "drawn groups ref, not ref, out1"),
    ("current_mirror device=pmos", "drawn groups none"),
    ("current_mirror ref=1 out1=1 out2=5 out3=2 out4=2", "device None is neither nmos nor pmos"),
    ("current_mirror device=nokit ref=1 out1=1 out2=5 out3=2 out4=2", "device nokit is neither nmos nor pmos"),
    (DRAWN + DRAWN, "current_mirror is drawn twice"),
    ("current_mirror device=pmos ref=1 out1=\u00b2 out2=5 out3=2 out4=2", "out1=\u00b2 is not a positive"),
])
def test_bad_drawn_file_fails(tmp_path, line, reason):
    write_point(tmp_path, [bias_mirror([0.0] * 4)])
    (tmp_path / mirror.DRAWN).unlink()
    if line is not None:
        (tmp_path / mirror.DRAWN).write_text(line)
    with pytest.raises(MeasureError, match=reason):
        mirror.measure(tmp_path)


def test_command_line(tmp_path, capsys):
    write_point(tmp_path, [bias_mirror([1.0, -2.0, 0.0, 0.5])])
    assert main(mirror.measure, ["mirror", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "current_mirror_out1_error_pct = 1", "current_mirror_out2_error_pct = -2", "current_mirror_out3_error_pct = 0",
        "current_mirror_out4_error_pct = 0.5", "current_mirror_ratio_error_pct = -2", "ratio_error_pct = -2", ""]
    assert main(mirror.measure, ["mirror", str(tmp_path / "nothing")]) == 1


@pytest.mark.parametrize("case, expected", [
    ("mirror_skewed_first.sp", {"out1": -25.0, "out2": 5.0, "out3": 0.0, "out4": 0.0, "worst": -25.0}),
    ("mirror_skewed_last.sp", {"out1": 0.0, "out2": -5.0, "out3": 0.0, "out4": 25.0, "worst": 25.0}),
])
def test_bench_against_finger_counts_and_fixed_holds(tmp_path, case, expected):
    """Stand-ins with whole fingers added or taken away, whose errors follow exactly from the finger counts."""
    bench_folder = tmp_path / "bench"
    fixed_folder = tmp_path / "fixed"
    bench_folder.mkdir()
    fixed_folder.mkdir()
    stand_in = ROOT / "tests" / "cases" / case
    deck = tmp_path / "mirror.sp"
    deck.write_text(benches.mirror_deck([CELLS["current_mirror"]]))

    ngspice.run(bench_folder, stand_in, deck)
    figures = mirror.measure(bench_folder)
    fixed = ngspice.run(fixed_folder, stand_in, ROOT / "tests" / "cases" / "mirror_fixed.sp")

    assert figures["ratio_error_pct"] == pytest.approx(expected["worst"], abs=0.01)
    for output in ("out1", "out2", "out3", "out4"):
        found = figures[f"current_mirror_{output}_error_pct"]
        assert found == pytest.approx(expected[output], abs=0.01)
        assert found == pytest.approx(ngspice.printed(fixed, f"fixed_{output}_pct"), abs=0.001)


def test_nmos_mirror_beside_the_pmos_one_against_finger_counts(tmp_path):
    """An NMOS stand-in drawn (2, 1, 4), out2 with 7 fingers for 8, fed from vdd and metered into its drains, in one
    bench with the PMOS stand-in whose out1 has 3 fingers for 4."""
    deck = tmp_path / "mirror.sp"
    deck.write_text(benches.mirror_deck([current_mirror(NMOS_MIRROR, name="mirror_nmos"), CELLS["current_mirror"]]))
    ngspice.run(tmp_path, ROOT / "tests" / "cases" / "mirror_nmos_skewed.sp",
                ROOT / "tests" / "cases" / "mirror_skewed_first.sp", deck)
    figures = mirror.measure(tmp_path)

    expected = {"mirror_nmos_out1": 0.0, "mirror_nmos_out2": -12.5, "current_mirror_out1": -25.0,
                "current_mirror_out2": 5.0, "current_mirror_out3": 0.0, "current_mirror_out4": 0.0}
    for output, error in expected.items():
        assert figures[f"{output}_error_pct"] == pytest.approx(error, abs=0.01)
    assert figures["mirror_nmos_ratio_error_pct"] == pytest.approx(-12.5, abs=0.01)
    assert figures["ratio_error_pct"] == pytest.approx(-25.0, abs=0.01)


def test_cell_left_out_of_the_drawn_file_fails(tmp_path):
    write_point(tmp_path, [bias_mirror([0.0] * 4), bias_mirror([30.0] * 4, name="other_mirror")])
    (tmp_path / mirror.DRAWN).write_text(DRAWN)
    with pytest.raises(MeasureError, match="belongs to no drawn cell"):
        mirror.measure(tmp_path)
