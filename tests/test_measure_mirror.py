from pathlib import Path

import pytest

from cusp_cells.design import BIAS_MIRROR
from cusp_cells.measure import mirror
from cusp_cells.measure.table import MeasureError, main
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
HEADER = "vdd i(vsref) i(vout1) i(vout2) i(vout3) i(vout4)"


def write_point(folder, reference, outputs, header=HEADER):
    values = " ".join(f"{value:.10e}" for value in [1.2, reference, *outputs])
    (folder / mirror.DATA).write_text(f"{header}\n{values}\n")


def currents(errors, reference=25e-6):
    return [reference * ratio * (1 + error / 100) for ratio, error in zip(BIAS_MIRROR.ratios[1:], errors)]


@pytest.mark.parametrize("errors, worst", [
    ([1.5, -1.9, 0.2, 0.1], -1.9),
    ([-1.9, 1.5, 0.2, 0.1], -1.9),
    ([0.2, 1.5, 0.1, 2.01], 2.01),
    ([-2.01, 0.2, 1.5, 0.1], -2.01),
    ([0.0, 0.0, 0.0, 0.0], 0.0),
])
def test_worst_output_is_judged(tmp_path, errors, worst):
    write_point(tmp_path, 25e-6, currents(errors))
    figures = mirror.measure(tmp_path)
    assert figures["ratio_error_pct"] == pytest.approx(worst, abs=1e-6)
    for index, error in enumerate(errors, start=1):
        assert figures[f"out{index}_error_pct"] == pytest.approx(error, abs=1e-6)


def test_worst_keeps_the_first_of_equal_sizes():
    assert mirror.worst([1.0, -1.0]) == 1.0
    assert mirror.worst([-1.0, 1.0]) == -1.0


@pytest.mark.parametrize("reference, outputs, reason", [
    (0.0, [25e-6, 125e-6, 50e-6, 50e-6], "reference current 0 A is not positive"),
    (25e-6, [-25e-6, 125e-6, 50e-6, 50e-6], "not positive"),
])
def test_swapped_or_dead_currents_fail(tmp_path, reference, outputs, reason):
    write_point(tmp_path, reference, outputs)
    with pytest.raises(MeasureError, match=reason):
        mirror.measure(tmp_path)


def test_bad_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        mirror.measure(tmp_path)
    write_point(tmp_path, 25e-6, [25e-6, 125e-6, 50e-6], header="vdd i(vsref) i(vout1) i(vout2) i(vout3)")
    with pytest.raises(MeasureError, match="no column i\\(vout4\\)"):
        mirror.measure(tmp_path)
    (tmp_path / mirror.DATA).write_text(f"{HEADER}\n1.2 2.5e-05 2.5e-05 1.25e-04 5.0e-05 5.0e-0x\n")
    with pytest.raises(MeasureError, match="not a number"):
        mirror.measure(tmp_path)
    (tmp_path / mirror.DATA).write_text(f"{HEADER}\n")
    with pytest.raises(MeasureError, match="at least 1 needed"):
        mirror.measure(tmp_path)
    row = "1.2 2.5e-05 2.5e-05 1.25e-04 5.0e-05 5.0e-05"
    (tmp_path / mirror.DATA).write_text(f"{HEADER}\n{row}\n{row}\n")
    with pytest.raises(MeasureError, match="2 operating points"):
        mirror.measure(tmp_path)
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

    ngspice.run(bench_folder, stand_in, ROOT / "benches" / "mirror.sp")
    figures = mirror.measure(bench_folder)
    fixed = ngspice.run(fixed_folder, stand_in, ROOT / "tests" / "cases" / "mirror_fixed.sp")

    assert figures["ratio_error_pct"] == pytest.approx(expected["worst"], abs=0.01)
    for output in ("out1", "out2", "out3", "out4"):
        assert figures[f"{output}_error_pct"] == pytest.approx(expected[output], abs=0.01)
        assert figures[f"{output}_error_pct"] == pytest.approx(ngspice.printed(fixed, f"fixed_{output}_pct"), abs=0.001)
