import pytest

from cusp_cells.measure import pair
from cusp_cells.measure.table import MeasureError, main
from tests import ngspice

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]
HEADER = "v-sweep i(vdp_n) i(vdn_n) i(vdp_p) i(vdn_p)"


def side_currents(vin, offset, gm, current):
    return current + gm * (vin - offset) / 2, current - gm * (vin - offset) / 2


def write_sweep(folder, offset_n=0.0, offset_p=0.0, gm_n=0.02, gm_p=-0.012, start=-0.05, stop=0.05, points=401):
    """A sweep of both pairs with straight-line currents, the pmos pair's difference falling with the input."""
    lines = [HEADER]
    for index in range(points):
        vin = start + (stop - start) * index / (points - 1)
        currents = side_currents(vin, offset_n, gm_n, 0.9e-3) + side_currents(vin, offset_p, gm_p, 0.55e-3)
        lines.append(" ".join(f"{value:.8e}" for value in (vin, *currents)))
    (folder / pair.DATA).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("offset_uv", [600.0, -600.0, 500.5, -500.5, 0.0, 37.0])
def test_nmos_offset_is_found(tmp_path, offset_uv):
    write_sweep(tmp_path, offset_n=offset_uv * 1e-6)
    figures = pair.measure(tmp_path)
    assert figures["vos_n_uv"] == pytest.approx(offset_uv, abs=1e-3)
    assert figures["vos_p_uv"] == pytest.approx(0, abs=1e-3)
    assert figures["vos_uv"] == pytest.approx(offset_uv, abs=1e-3)


@pytest.mark.parametrize("offset_uv", [600.0, -600.0, 500.5, -500.5, 0.0, 37.0])
def test_pmos_offset_is_found_with_its_sign(tmp_path, offset_uv):
    write_sweep(tmp_path, offset_p=offset_uv * 1e-6)
    figures = pair.measure(tmp_path)
    assert figures["vos_p_uv"] == pytest.approx(offset_uv, abs=1e-3)
    assert figures["vos_n_uv"] == pytest.approx(0, abs=1e-3)
    assert figures["vos_uv"] == pytest.approx(offset_uv, abs=1e-3)


@pytest.mark.parametrize("offset_n_uv, offset_p_uv, worst_uv", [
    (120.0, -450.0, -450.0),
    (-450.0, 120.0, -450.0),
    (450.0, -120.0, 450.0),
    (-120.0, 450.0, 450.0),
    (500.5, -499.0, 500.5),
    (-499.0, -500.5, -500.5),
])
def test_worst_pair_is_the_larger(tmp_path, offset_n_uv, offset_p_uv, worst_uv):
    write_sweep(tmp_path, offset_n=offset_n_uv * 1e-6, offset_p=offset_p_uv * 1e-6)
    figures = pair.measure(tmp_path)
    assert figures["vos_n_uv"] == pytest.approx(offset_n_uv, abs=1e-3)
    assert figures["vos_p_uv"] == pytest.approx(offset_p_uv, abs=1e-3)
    assert figures["vos_uv"] == pytest.approx(worst_uv, abs=1e-3)


def test_worst_keeps_the_sign():
    assert pair.worst([3.0, -5.0]) == -5.0
    assert pair.worst([-5.0, 3.0]) == -5.0
    assert pair.worst([-2.0, 2.0]) == -2.0
    with pytest.raises(MeasureError, match="no pair offsets"):
        pair.worst([])


@pytest.mark.parametrize("offsets, pair_name", [({"offset_n": 0.06}, "n"), ({"offset_p": -0.06}, "p")])
def test_offset_outside_the_sweep_is_undecided(tmp_path, offsets, pair_name):
    write_sweep(tmp_path, **offsets)
    with pytest.raises(MeasureError, match=f"{pair_name} pair: no balance point"):
        pair.measure(tmp_path)


def test_swapped_nmos_sense_is_refused(tmp_path):
    write_sweep(tmp_path, gm_n=-0.02)
    with pytest.raises(MeasureError, match="n pair: the current difference does not rise"):
        pair.measure(tmp_path)


def test_swapped_pmos_sense_is_refused(tmp_path):
    write_sweep(tmp_path, gm_p=0.012)
    with pytest.raises(MeasureError, match="p pair: the current difference does not fall"):
        pair.measure(tmp_path)


def test_falling_difference_reads_as_the_same_balance_point():
    """The balance point is the input at which the currents cross, whichever way their difference runs."""
    vin = [-0.002, -0.001, 0.0, 0.001, 0.002]
    rising = [0.9e-3 + 0.01 * (v - 0.0005) for v in vin]
    falling = [0.9e-3 - 0.01 * (v - 0.0005) for v in vin]
    level = [0.9e-3] * len(vin)
    assert pair.input_offset(vin, rising, level, 1) == pytest.approx(0.0005, abs=1e-12)
    assert pair.input_offset(vin, falling, level, -1) == pytest.approx(0.0005, abs=1e-12)
    assert pair.input_offset(vin, level, falling, 1) == pytest.approx(0.0005, abs=1e-12)
    with pytest.raises(MeasureError, match="neither 1 nor -1"):
        pair.input_offset(vin, rising, level, 0)


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("", "empty"),
    ("v-sweep i(vdp_n) i(vdn_n) i(vdp_p)\n0 1 1 1\n1 2 2 2\n", "no column i\\(vdn_p\\)"),
    ("v-sweep i(vdp) i(vdn)\n0 1e-3 1e-3\n0.1 1e-3 1e-3\n", "no column i\\(vdp_n\\)"),
    (f"{HEADER}\n0 1e-3 1e-3 5e-4 5e-4\n0.1 1e-3 5e-4 5e-4\n", "4 values under 5 names"),
    (f"{HEADER}\n0 1e-3 1e-3 5e-4 5e-4\n0.1 1e-3 1e-3 5e-4 abc\n", "not a number"),
    (f"{HEADER}\n0 1e-3 1e-3 nan 5e-4\n0.1 1e-3 1e-3 5e-4 5e-4\n", "not finite"),
    (f"{HEADER}\n0 1e-3 1e-3 5e-4 5e-4\n", "at least 2 needed"),
])
def test_bad_input_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / pair.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        pair.measure(tmp_path)


def test_command_line(tmp_path, capsys, monkeypatch):
    write_sweep(tmp_path, offset_n=250e-6, offset_p=-310e-6)
    assert main(pair.measure, ["pair", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == ["vos_n_uv = 250", "vos_p_uv = -310", "vos_uv = -310", ""]

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(pair.measure, ["pair"]) == 1
    assert "error: no run folder" in capsys.readouterr().err
    assert main(pair.measure, ["pair", str(tmp_path / "nothing")]) == 1
    assert "error:" in capsys.readouterr().err


def test_bench_against_servo_and_hand(tmp_path):
    """Stand-ins with 2 ohm (nmos) and 5 ohm (pmos) on side p: sweep and post against servo loops, and against
    I times R, which makes the nmos offset positive and the pmos offset negative."""
    sweep_folder = tmp_path / "sweep"
    servo_folder = tmp_path / "servo"
    sweep_folder.mkdir()
    servo_folder.mkdir()
    skewed = ROOT / "tests" / "cases" / "pair_skewed.sp"

    ngspice.run(sweep_folder, skewed, ROOT / "benches" / "pair.sp")
    swept = pair.measure(sweep_folder)
    servo_output = ngspice.run(servo_folder, skewed, ROOT / "tests" / "cases" / "pair_servo.sp")
    servo = {pair_name: ngspice.printed(servo_output, f"servo_vos_{pair_name}_uv") for pair_name in ("n", "p")}

    # body effect raises the threshold of the lifted source by a fifth or so
    hand = {"n": 0.9e-3 * 2.0 * 1e6, "p": -0.55e-3 * 5.0 * 1e6}
    for pair_name in ("n", "p"):
        found = swept[f"vos_{pair_name}_uv"]
        print(f"{pair_name} pair offset: sweep {found:.2f} uV, servo {servo[pair_name]:.2f} uV, "
              f"I times R {hand[pair_name]:.1f} uV")
        assert found == pytest.approx(servo[pair_name], rel=0.001)
        assert 0.9 < found / hand[pair_name] < 1.3
    assert swept["vos_uv"] == swept["vos_p_uv"]
