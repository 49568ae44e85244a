from pathlib import Path

import pytest

from cusp_cells import benches
from cusp_cells.cells import CELLS
from cusp_cells.measure import pair
from cusp_cells.measure.table import MeasureError, main, read_drawn
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
HEADER = "v-sweep i(vdp_diff_pair_n) i(vdn_diff_pair_n) i(vdp_diff_pair_p) i(vdn_diff_pair_p)"
DRAWN = "diff_pair_n device=nmos\ndiff_pair_p device=pmos\n"


def side_currents(vin, offset, gm, current):
    return current + gm * (vin - offset) / 2, current - gm * (vin - offset) / 2


def write_sweep(folder, pairs, start=-0.05, stop=0.05, points=401):
    """pairs: (name, device, offset, gm, tail) each, with straight-line currents."""
    names = [f"i(vd{side}_{name})" for name, *_ in pairs for side in "pn"]
    lines = [" ".join(["v-sweep", *names])]
    for index in range(points):
        vin = start + (stop - start) * index / (points - 1)
        currents = [value for _, _, offset, gm, tail in pairs for value in side_currents(vin, offset, gm, tail / 2)]
        lines.append(" ".join(f"{value:.8e}" for value in (vin, *currents)))
    (folder / pair.DATA).write_text("\n".join(lines) + "\n")
    (folder / pair.DRAWN).write_text("".join(f"{name} device={device}\n" for name, device, *_ in pairs))


def write_both(folder, offset_n=0.0, offset_p=0.0, gm_n=0.02, gm_p=-0.012):
    """The mixer's two pairs, the pmos pair's difference falling with the input."""
    write_sweep(folder, [("diff_pair_n", "nmos", offset_n, gm_n, 1.8e-3),
                         ("diff_pair_p", "pmos", offset_p, gm_p, 1.1e-3)])


@pytest.mark.parametrize("offset_uv", [600.0, -600.0, 500.5, -500.5, 0.0, 37.0])
def test_nmos_offset_is_found(tmp_path, offset_uv):
    write_both(tmp_path, offset_n=offset_uv * 1e-6)
    figures = pair.measure(tmp_path)
    assert figures["diff_pair_n_vos_uv"] == pytest.approx(offset_uv, abs=1e-3)
    assert figures["diff_pair_p_vos_uv"] == pytest.approx(0, abs=1e-3)
    assert figures["vos_uv"] == pytest.approx(offset_uv, abs=1e-3)


@pytest.mark.parametrize("offset_uv", [600.0, -600.0, 500.5, -500.5, 0.0, 37.0])
def test_pmos_offset_is_found_with_its_sign(tmp_path, offset_uv):
    write_both(tmp_path, offset_p=offset_uv * 1e-6)
    figures = pair.measure(tmp_path)
    assert figures["diff_pair_p_vos_uv"] == pytest.approx(offset_uv, abs=1e-3)
    assert figures["diff_pair_n_vos_uv"] == pytest.approx(0, abs=1e-3)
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
    write_both(tmp_path, offset_n=offset_n_uv * 1e-6, offset_p=offset_p_uv * 1e-6)
    figures = pair.measure(tmp_path)
    assert figures["diff_pair_n_vos_uv"] == pytest.approx(offset_n_uv, abs=1e-3)
    assert figures["diff_pair_p_vos_uv"] == pytest.approx(offset_p_uv, abs=1e-3)
    assert figures["vos_uv"] == pytest.approx(worst_uv, abs=1e-3)


@pytest.mark.parametrize("first_uv, second_uv, worst_uv", [
    (-501.0, 499.0, -501.0),
    (499.0, -501.0, -501.0),
    (12.0, 0.0, 12.0),
    (0.0, 12.0, 12.0),
])
@pytest.mark.parametrize("device, gm", [("nmos", 0.02), ("pmos", -0.012)])
def test_worst_of_two_pairs_of_one_type_in_either_place(tmp_path, first_uv, second_uv, worst_uv, device, gm):
    write_sweep(tmp_path, [("first", device, first_uv * 1e-6, gm, 1e-3),
                           ("second", device, second_uv * 1e-6, gm, 1e-3)])
    figures = pair.measure(tmp_path)
    assert list(figures) == ["first_vos_uv", "second_vos_uv", "vos_uv"]
    assert figures["first_vos_uv"] == pytest.approx(first_uv, abs=1e-3)
    assert figures["second_vos_uv"] == pytest.approx(second_uv, abs=1e-3)
    assert figures["vos_uv"] == pytest.approx(worst_uv, abs=1e-3)


def test_worst_keeps_the_sign():
    assert pair.worst([3.0, -5.0]) == -5.0
    assert pair.worst([-5.0, 3.0]) == -5.0
    assert pair.worst([-2.0, 2.0]) == -2.0
    with pytest.raises(MeasureError, match="no pair offsets"):
        pair.worst([])


@pytest.mark.parametrize("offsets, cell", [({"offset_n": 0.06}, "diff_pair_n"), ({"offset_p": -0.06}, "diff_pair_p")])
def test_offset_outside_the_sweep_is_undecided(tmp_path, offsets, cell):
    write_both(tmp_path, **offsets)
    with pytest.raises(MeasureError, match=f"{cell}: no balance point"):
        pair.measure(tmp_path)


def test_swapped_nmos_sense_is_refused(tmp_path):
    write_both(tmp_path, gm_n=-0.02)
    with pytest.raises(MeasureError, match="diff_pair_n: the current difference does not rise"):
        pair.measure(tmp_path)


def test_swapped_pmos_sense_is_refused(tmp_path):
    write_both(tmp_path, gm_p=0.012)
    with pytest.raises(MeasureError, match="diff_pair_p: the current difference does not fall"):
        pair.measure(tmp_path)


def test_drawn_device_sets_the_sense(tmp_path):
    write_sweep(tmp_path, [("diff_pair_n", "pmos", 0.0, 0.02, 1.8e-3)])
    with pytest.raises(MeasureError, match="diff_pair_n: the current difference does not fall"):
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
    ("v-sweep i(vdp_diff_pair_n) i(vdn_diff_pair_n) i(vdp_diff_pair_p)\n0 1 1 1\n1 2 2 2\n",
     "no column i\\(vdn_diff_pair_p\\)"),
    ("v-sweep i(vdp_n) i(vdn_n) i(vdp_p) i(vdn_p)\n0 1e-3 1e-3 5e-4 5e-4\n0.1 1e-3 1e-3 5e-4 5e-4\n",
     "no column i\\(vdp_diff_pair_n\\)"),
    (f"{HEADER}\n0 1e-3 1e-3 5e-4 5e-4\n0.1 1e-3 5e-4 5e-4\n", "4 values under 5 names"),
    (f"{HEADER}\n0 1e-3 1e-3 5e-4 5e-4\n0.1 1e-3 1e-3 5e-4 abc\n", "not a number"),
    (f"{HEADER}\n0 1e-3 1e-3 nan 5e-4\n0.1 1e-3 1e-3 5e-4 5e-4\n", "not finite"),
    (f"{HEADER}\n0 1e-3 1e-3 5e-4 5e-4\n", "at least 2 needed"),
])
def test_bad_data_fails(tmp_path, text, reason):
    (tmp_path / pair.DRAWN).write_text(DRAWN)
    if text is not None:
        (tmp_path / pair.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        pair.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (None, "pair.drawn: no such file"),
    ("", "no cell"),
    ("\n  \n", "no cell"),
    ("diff_pair_n device=nmos\ndiff_pair_p devicepmos\n", "'devicepmos' is not KEY=VALUE"),
    ("diff_pair_n device=\n", "'device=' is not KEY=VALUE"),
    ("diff_pair_n =nmos\n", "'=nmos' is not KEY=VALUE"),
    ("diff_pair_n device=nmos\ndiff_pair_n device=nmos\n", ":2: diff_pair_n is drawn twice"),
    ("diff_pair_n device=nmos device=nmos\n", "device is given twice"),
    ("Diff_pair_n device=nmos\n", "'Diff_pair_n' is not a cell name"),
    ("1pair device=nmos\n", "'1pair' is not a cell name"),
    ("diff_pair_n device=nokit\ndiff_pair_p device=pmos\n", "diff_pair_n: device nokit is neither nmos nor pmos"),
    ("diff_pair_n device=nmos\ndiff_pair_p\n", "diff_pair_p: device None is neither"),
    ("nobody device=nmos\n", "no column i\\(vdp_nobody\\)"),
])
def test_bad_drawn_file_fails(tmp_path, text, reason):
    write_both(tmp_path, offset_n=100e-6)
    (tmp_path / pair.DRAWN).unlink()
    if text is not None:
        (tmp_path / pair.DRAWN).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        pair.measure(tmp_path)


def test_drawn_file_is_read_in_order(tmp_path):
    (tmp_path / "bench.drawn").write_text("b device=pmos\n\na device=nmos extra=1\n")
    assert read_drawn(tmp_path / "bench.drawn") == {"b": {"device": "pmos"}, "a": {"device": "nmos", "extra": "1"}}
    assert list(read_drawn(tmp_path / "bench.drawn")) == ["b", "a"]


def test_command_line(tmp_path, capsys, monkeypatch):
    write_both(tmp_path, offset_n=250e-6, offset_p=-310e-6)
    assert main(pair.measure, ["pair", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == ["diff_pair_n_vos_uv = 250", "diff_pair_p_vos_uv = -310",
                                                   "vos_uv = -310", ""]

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(pair.measure, ["pair"]) == 1
    assert "error: no run folder" in capsys.readouterr().err
    assert main(pair.measure, ["pair", str(tmp_path / "nothing")]) == 1
    assert "error:" in capsys.readouterr().err


def test_bench_against_servo_and_hand(tmp_path):
    """Stand-ins with 2 ohm (nmos) and 5 ohm (pmos) on side p: the generated bench against servo loops, and against
    I times R, which makes the nmos offset positive and the pmos offset negative."""
    sweep_folder = tmp_path / "sweep"
    servo_folder = tmp_path / "servo"
    sweep_folder.mkdir()
    servo_folder.mkdir()
    skewed = ROOT / "tests" / "cases" / "pair_skewed.sp"
    deck = tmp_path / "pair.sp"
    deck.write_text(benches.pair_deck([CELLS["diff_pair_n"], CELLS["diff_pair_p"]]))

    ngspice.run(sweep_folder, skewed, deck)
    swept = pair.measure(sweep_folder)
    servo_output = ngspice.run(servo_folder, skewed, ROOT / "tests" / "cases" / "pair_servo.sp")
    servo = {cell: ngspice.printed(servo_output, f"servo_vos_{cell[-1]}_uv") for cell in ("diff_pair_n", "diff_pair_p")}

    # body effect raises the threshold of the lifted source by a fifth or so
    hand = {"diff_pair_n": 0.9e-3 * 2.0 * 1e6, "diff_pair_p": -0.55e-3 * 5.0 * 1e6}
    for cell in ("diff_pair_n", "diff_pair_p"):
        found = swept[f"{cell}_vos_uv"]
        print(f"{cell} offset: sweep {found:.2f} uV, servo {servo[cell]:.2f} uV, I times R {hand[cell]:.1f} uV")
        assert found == pytest.approx(servo[cell], rel=0.001)
        assert 0.9 < found / hand[cell] < 1.3
    assert swept["vos_uv"] == swept["diff_pair_p_vos_uv"]


def test_cell_left_out_of_the_drawn_file_fails(tmp_path):
    write_both(tmp_path, offset_p=-600e-6)
    (tmp_path / pair.DRAWN).write_text("diff_pair_n device=nmos\n")
    with pytest.raises(MeasureError, match="belongs to no drawn cell"):
        pair.measure(tmp_path)
