import math
import tomllib
from pathlib import Path

import pytest

from cusp_cells.measure import enable, offset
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


@pytest.mark.parametrize("tau_ns, settles", [(45.0, True), (60.0, False)])
def test_run_too_short_to_tell_fails(tau_ns, settles):
    """A common mode still 1 % off where the bench's last period begins cannot be read against that period."""
    time, differential, common = waveforms(1e-9, tau_ns * 1e-9, stop=enable.STOP_S)
    if settles:
        settled, _, _ = enable.settle_time(time, differential, common, 10e-9)
        assert settled < enable.STOP_S - enable.PERIOD_S - 10e-9
    else:
        with pytest.raises(MeasureError, match="too short to tell"):
            enable.settle_time(time, differential, common, 10e-9)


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
    (" ".join(enable.RUN_COLUMNS) + "\n0 1 1 0 1 1 1 1 0\n1e-11 1 q 0 1 1 1 1 0\n", "not a number"),
])
def test_bad_enable_input_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / enable.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        enable.measure(tmp_path)


# the last period, against which the error is read, still carries the pole's own remainder 100 ns later
TWIN = 1 - math.exp(-100 / 20)


@pytest.mark.parametrize("case, low, high", [
    ("mixer_single_pole_dm.sp", 20 * math.log(0.0495 * TWIN / 0.000505), 20 * math.log(100 * TWIN)),
    ("mixer_single_pole_cm.sp", 20 * math.log(0.9 * TWIN / 0.003) - 0.05, 20 * math.log(0.9 * TWIN / 0.003) + 0.05),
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


def test_offset_against_meas_avg(tmp_path):
    output = ngspice.run(tmp_path, CASES / "offset_known.sp")
    assert offset.measure(tmp_path)["vos_mv"] == pytest.approx(ngspice.printed(output, "direct_vos_mv"), abs=0.005)


def enable_table(gate, stop=enable.STOP_S, vdd=1.2, start=10e-9):
    """An enable run that is settled from start, with the quad nodes and the IF at VDD, so that a gate counts
    against VSS, and a gate that follows gate(time)."""
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    tone = [0.025 * math.sin(2 * math.pi * 1e7 * moment) if moment > start else 0.0 for moment in time]
    return {"time": time, "v(en)": [vdd if moment > start else 0.0 for moment in time],
            "v(ifp)": [vdd + value for value in tone], "v(ifn)": [vdd - value for value in tone],
            "v(xdut.xp)": [vdd] * len(time), "v(xdut.xn)": [vdd] * len(time), "v(vss)": [0.0] * len(time),
            "v(xdut.glp)": [gate(moment) for moment in time], "v(xdut.gln)": [0.8] * len(time)}


def write_enable(folder, table):
    reference = enable_table(lambda moment: 0.8, stop=150e-9, start=-1.0)
    for name, columns, source in ((enable.DATA, enable.RUN_COLUMNS, table), (enable.REFERENCE, enable.COLUMNS, reference)):
        rows = zip(*(source[column] for column in columns))
        (folder / name).write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                                          for row in rows) + "\n")


@pytest.mark.parametrize("spike", [0.3999, 0.4001])
def test_gate_spike_after_en_is_read(tmp_path, spike):
    """A gate 1.2 V + spike above VSS for 1 ns just after en rises, with the channel off against the drains."""
    table = enable_table(lambda moment: 1.2 + spike if 10.5e-9 <= moment <= 11.5e-9 else 0.8)
    write_enable(tmp_path, table)
    figure = enable.measure(tmp_path)["oxide_v"]
    assert figure == pytest.approx(1.2 + spike, abs=1e-9)
    assert (figure > 1.6) == (spike > 0.4)


@pytest.mark.parametrize("excess", [1e-4, -1e-4])
def test_gate_spike_just_past_the_row(tmp_path, excess):
    limit = next(spec["max"] for spec in tomllib.loads((ROOT / "signoff" / "mixer.toml").read_text())["spec"]
                 if spec["name"] == "oxide_stress_enable")
    table = enable_table(lambda moment: limit + excess if 10.5e-9 <= moment <= 11.5e-9 else 0.8)
    write_enable(tmp_path, table)
    assert (enable.measure(tmp_path)["oxide_v"] > limit) == (excess > 0)


def test_gate_stress_before_en_is_read(tmp_path):
    table = enable_table(lambda moment: 1.45 if moment < 5e-9 else 0.8)
    write_enable(tmp_path, table)
    assert enable.measure(tmp_path)["oxide_v"] == pytest.approx(1.45, abs=1e-9)


def test_enable_run_without_quad_nets_fails(tmp_path):
    table = enable_table(lambda moment: 0.8)
    write_enable(tmp_path, table)
    text = (tmp_path / enable.DATA).read_text().replace("v(xdut.gln)", "v(xdut.other)")
    (tmp_path / enable.DATA).write_text(text)
    with pytest.raises(MeasureError, match="no column v\\(xdut.gln\\)"):
        enable.measure(tmp_path)


def test_gate_kick_through_the_bench(tmp_path):
    """The stand-in's gates peak at VDD plus the LO while en is low: the figure, ngspice's own max and the hand
    value agree."""
    output = ngspice.run(tmp_path, CASES / "mixer_gate_kick.sp", ROOT / "benches" / "enable.sp", CASES / "enable_gates.sp")
    figure = enable.measure(tmp_path)["oxide_v"]
    peak = max(ngspice.printed(output, "glp_peak"), ngspice.printed(output, "gln_peak"))
    assert figure == pytest.approx(peak, abs=0.002)
    assert figure == pytest.approx(1.2 + 0.4 * 1e6 / (1e6 + 50), abs=0.002)
