import math
from pathlib import Path

import pytest

from cusp_cells.measure import enable, offset, powerdown
from cusp_cells.measure.table import MeasureError
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = 10e-12


def waveforms(differential_tau, common_tau, stop=500e-9, start=10e-9, vdd=1.2, drop=0.4, peak=0.05):
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    differential, common = [], []
    for moment in time:
        age = max(0.0, moment - start)
        differential.append(peak * (1 - math.exp(-age / differential_tau)))
        common.append(vdd - drop * (1 - math.exp(-age / common_tau)))
    return time, differential, common


def test_later_common_mode_wins():
    time, differential, common = waveforms(10e-9, 20e-9)
    settled, _, _ = enable.settle_time(time, differential, common, 10e-9)
    assert settled * 1e9 == pytest.approx(20 * math.log(0.4 / 0.008), abs=0.05)


def test_later_differential_wins():
    time, differential, common = waveforms(30e-9, 5e-9)
    settled, _, _ = enable.settle_time(time, differential, common, 10e-9)
    assert settled * 1e9 == pytest.approx(30 * math.log(100), abs=0.05)


def test_settling_just_past_the_limit():
    tau = 200e-9 / math.log(0.4 / 0.008) * 1.0001
    time, differential, common = waveforms(1e-9, tau, stop=1000e-9)
    settled, _, _ = enable.settle_time(time, differential, common, 10e-9)
    assert 200.0 < settled * 1e9 < 200.1


def test_never_settling_run_fails_on_dead_if():
    time = [index * STEP for index in range(50001)]
    with pytest.raises(MeasureError, match="dead"):
        enable.settle_time(time, [0.0] * len(time), [1.2] * len(time), 10e-9)


def test_en_must_rise():
    with pytest.raises(MeasureError, match="does not rise"):
        enable.en_crossing([0.0, 1e-9, 2e-9], [1.2, 1.2, 1.2])
    assert enable.en_crossing([0.0, 1e-9, 2e-9], [0.0, 0.6, 1.2]) == pytest.approx(1e-9)


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("time v(ifp) v(ifn)\n0 1 1\n1e-11 1 1\n", "no column v\\(en\\)"),
    ("time v(ifp) v(ifn) v(en)\n0 1 1 0\n1e-11 1 q 0\n", "not a number"),
])
def test_bad_enable_input_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / enable.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        enable.measure(tmp_path)


@pytest.mark.parametrize("case, low, high", [
    ("mixer_single_pole_dm.sp", 20 * math.log(0.0495 / 0.000505), 20 * math.log(100)),
    ("mixer_single_pole_cm.sp", 20 * math.log(0.9 / 0.003) - 0.05, 20 * math.log(0.9 / 0.003) + 0.05),
])
def test_single_pole_through_the_bench(tmp_path, case, low, high):
    ngspice.run(tmp_path, CASES / case, ROOT / "benches" / "enable.sp")
    assert low - 0.02 <= enable.measure(tmp_path)["settle_ns"] <= high + 0.02


def test_mixer_that_never_wakes_fails(tmp_path):
    """Its IF repeats itself exactly, so settling alone would read zero; the enabled reference catches it."""
    ngspice.run(tmp_path, CASES / "mixer_asleep.sp", ROOT / "benches" / "enable.sp")
    run = enable.read_table(tmp_path / enable.DATA, enable.COLUMNS)
    differential = [p - n for p, n in zip(run["v(ifp)"], run["v(ifn)"])]
    assert max(abs(value) for value in differential) < 5e-3
    with pytest.raises(MeasureError, match="when enabled from the start"):
        enable.measure(tmp_path)


def test_powerdown_against_meas_avg_and_hand(tmp_path):
    output = ngspice.run(tmp_path, CASES / "mixer_leaky.sp", ROOT / "benches" / "powerdown.sp",
                         CASES / "powerdown_direct.sp")
    figures = powerdown.measure(tmp_path)
    # meas avg reads the window's edges from the raw points, so the 12 uA LO ripple leaves it a few nA off
    assert figures["idd_ua"] == pytest.approx(-ngspice.printed(output, "idd_direct") * 1e6, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(1.5, abs=0.001)
    assert figures["oxide_v"] == pytest.approx(0.4, abs=0.01)


def test_powerdown_limits_and_bad_input(tmp_path):
    assert powerdown.oxide_voltage({"time": [0.0, 1.0], "v(xdut.glp)": [1.72, 1.33], "v(xdut.xp)": [1.32, 0.0],
                                    "v(ifp)": [1.32, 1.32], "v(xdut.gln)": [1.32, 1.32], "v(ifn)": [1.32, 1.32],
                                    "v(xdut.xn)": [1.32, 1.32]}, 0.0, 1.0) == pytest.approx(1.33)
    with pytest.raises(MeasureError, match="no such file"):
        powerdown.measure(tmp_path)


def test_offset_against_meas_avg(tmp_path):
    output = ngspice.run(tmp_path, CASES / "offset_known.sp")
    assert offset.measure(tmp_path)["vos_mv"] == pytest.approx(ngspice.printed(output, "direct_vos_mv"), abs=0.005)
