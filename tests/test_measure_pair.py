import pytest

from cusp_cells.measure import pair
from cusp_cells.measure.table import MeasureError, main
from tests import ngspice

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def write_sweep(folder, offset, gm=0.02, current=0.9e-3, start=-0.05, stop=0.05, points=401):
    lines = ["v-sweep i(vdp) i(vdn)"]
    for index in range(points):
        vin = start + (stop - start) * index / (points - 1)
        lines.append(f"{vin:.8e} {current + gm * (vin - offset) / 2:.8e} {current - gm * (vin - offset) / 2:.8e}")
    (folder / pair.DATA).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("offset_uv", [600.0, -600.0, 500.5, -500.5, 0.0, 37.0])
def test_offset_is_found(tmp_path, offset_uv):
    write_sweep(tmp_path, offset_uv * 1e-6)
    assert pair.measure(tmp_path)["vos_uv"] == pytest.approx(offset_uv, abs=1e-3)


def test_offset_outside_the_sweep_is_undecided(tmp_path):
    write_sweep(tmp_path, 0.06)
    with pytest.raises(MeasureError, match="no balance point"):
        pair.measure(tmp_path)


def test_swapped_sense_is_refused(tmp_path):
    write_sweep(tmp_path, 0.0, gm=-0.02)
    with pytest.raises(MeasureError, match="does not rise"):
        pair.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("", "empty"),
    ("v-sweep i(vdp)\n0 1\n1 2\n", "no column i\\(vdn\\)"),
    ("v-sweep i(vdp) i(vdn)\n0 1e-3 1e-3\n0.1 1e-3\n", "2 values under 3 names"),
    ("v-sweep i(vdp) i(vdn)\n0 1e-3 1e-3\n0.1 1e-3 abc\n", "not a number"),
    ("v-sweep i(vdp) i(vdn)\n0 1e-3 nan\n0.1 1e-3 1e-3\n", "not finite"),
    ("v-sweep i(vdp) i(vdn)\n0 1e-3 1e-3\n", "at least 2 needed"),
])
def test_bad_input_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / pair.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        pair.measure(tmp_path)


def test_command_line(tmp_path, capsys, monkeypatch):
    write_sweep(tmp_path, 250e-6)
    assert main(pair.measure, ["pair", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "vos_uv = 250"

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(pair.measure, ["pair"]) == 1
    assert "error: no run folder" in capsys.readouterr().err
    assert main(pair.measure, ["pair", str(tmp_path / "nothing")]) == 1
    assert "error:" in capsys.readouterr().err


def test_bench_against_servo_and_hand(tmp_path):
    """A 2 ohm source resistor on side p: sweep and post against a servo loop, and against I times R."""
    sweep_folder = tmp_path / "sweep"
    servo_folder = tmp_path / "servo"
    sweep_folder.mkdir()
    servo_folder.mkdir()
    skewed = ROOT / "tests" / "cases" / "pair_skewed.sp"

    ngspice.run(sweep_folder, skewed, ROOT / "benches" / "pair.sp")
    swept = pair.measure(sweep_folder)["vos_uv"]
    servo = ngspice.printed(ngspice.run(servo_folder, skewed, ROOT / "tests" / "cases" / "pair_servo.sp"),
                            "servo_vos_uv")

    # body effect raises the threshold of the lifted source by a fifth or so
    hand = 0.9e-3 * 2.0 * 1e6
    print(f"pair offset with 2 ohm skew: sweep {swept:.2f} uV, servo {servo:.2f} uV, I times R {hand:.1f} uV")
    assert swept == pytest.approx(servo, rel=0.01)
    assert 0.9 * hand < swept < 1.3 * hand
