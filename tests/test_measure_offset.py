import math
from pathlib import Path

import pytest

from cusp_cells.measure import offset
from cusp_cells.measure.conditions import LO_HZ, OFFSET_PERIODS, OFFSET_START_S
from cusp_cells.measure.table import MeasureError
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
STOP = OFFSET_START_S + OFFSET_PERIODS / LO_HZ


def write_wave(folder, offset_v, points=8000, end=62e-9, feed=0.05):
    lines = ["time v(ifp) v(ifn)"]
    for index in range(points):
        # uneven steps, as a transient run gives
        time = end * (index / (points - 1)) ** 1.1
        lo = 2 * math.pi * LO_HZ * time
        lines.append(f"{time:.15e} {0.85 + offset_v / 2 + feed * math.sin(lo):.15e} "
                     f"{0.85 - offset_v / 2 + feed * math.sin(2 * lo):.15e}")
    (folder / offset.DATA).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("offset_mv", [12.3, -12.3, 30.01, -30.01, 0.0])
def test_offset_over_whole_periods(tmp_path, offset_mv):
    write_wave(tmp_path, offset_mv * 1e-3)
    assert offset.measure(tmp_path)["vos_mv"] == pytest.approx(offset_mv, abs=0.01)


def test_window_mean_of_a_ramp():
    assert offset.window_mean([0.0, 1.0, 3.0], [0.0, 1.0, 3.0], 0.5, 2.5) == pytest.approx(1.5)


def test_run_too_short(tmp_path):
    write_wave(tmp_path, 0.0, end=STOP * 0.999)
    with pytest.raises(MeasureError, match="not the window"):
        offset.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("time v(ifp)\n0 1\n1 1\n", "no column v\\(ifn\\)"),
    ("time v(ifp) v(ifn)\n0 1 1\n1e-9 1 1\n5e-10 1 1\n", "time does not rise"),
    ("time v(ifp) v(ifn)\n0 1 1\n1e-9 1\n", "2 values under 3 names"),
    ("time v(ifp) v(ifn)\n0 1 1\n1e-9 1 --\n", "not a number"),
])
def test_bad_input_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / offset.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        offset.measure(tmp_path)


def test_against_ngspice_average(tmp_path):
    """The same waveform through the post script and through ngspice's own meas avg."""
    output = ngspice.run(tmp_path, ROOT / "tests" / "cases" / "offset_known.sp")
    direct = ngspice.printed(output, "direct_vos_mv")
    assert offset.measure(tmp_path)["vos_mv"] == pytest.approx(direct, abs=0.005)
    assert direct == pytest.approx(12.3, abs=0.05)
