import math
import re
from pathlib import Path

import pytest

from cusp_cells.measure import ripple
from cusp_cells.measure.conditions import LO_HZ, RIPPLE_HZ, RIPPLE_WINDOW_S
from cusp_cells.measure.table import MeasureError
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_coupled(folder, couple_p, couple_n, ripple_vpk="10m"):
    """The ripple bench on the stand-in whose IF pins follow vdd by couple_p and couple_n."""
    stand_in = (CASES / "mixer_supply_coupled.sp").read_text()
    deck = (ROOT / "benches" / "ripple.sp").read_text()
    for name, value in (("couple_p", couple_p), ("couple_n", couple_n)):
        stand_in, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", stand_in, flags=re.M)
        assert count == 1
    deck, count = re.subn(r"^\.param ripple_vpk=\S+$", f".param ripple_vpk={ripple_vpk}", deck, flags=re.M)
    assert count == 1
    (folder / "stand_in.sp").write_text(stand_in)
    (folder / "deck.sp").write_text(deck)
    ngspice.run(folder / "run", folder / "stand_in.sp", folder / "deck.sp")
    return folder / "run"


def test_window_holds_whole_periods():
    start, stop = RIPPLE_WINDOW_S
    for frequency in (RIPPLE_HZ, LO_HZ):
        periods = frequency * (stop - start)
        assert periods == pytest.approx(round(periods), abs=1e-6)


@pytest.mark.parametrize("couple_p, couple_n, psrr", [
    (0.50505, 0.49495, -20 * math.log10(0.0101)),
    (0.49495, 0.50505, -20 * math.log10(0.0101)),
    (0.50495, 0.49505, -20 * math.log10(0.0099)),
    (0.49505, 0.50495, -20 * math.log10(0.0099)),
])
def test_rejection_of_known_coupling(tmp_path, couple_p, couple_n, psrr):
    """Differential coupling just over and just under 1 % of the ripple, with either pin the larger."""
    figures = ripple.measure(run_coupled(tmp_path, couple_p, couple_n))
    assert figures["psrr_db"] == pytest.approx(psrr, abs=0.01)
    assert figures["cm_db"] == pytest.approx(-20 * math.log10(0.5), abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(10, abs=1e-3)


@pytest.mark.parametrize("ripple_vpk, reason", [
    ("0", "not 10 mV within 2%"),
    ("9.79m", "carries 9.79 mV"),
    ("10.21m", "carries 10.21 mV"),
    ("9.81m", None),
    ("10.19m", None),
])
def test_ripple_at_the_pin(tmp_path, ripple_vpk, reason):
    """The ripple is read back at the vdd pin and must be the bench's within 2 %; the ratio takes what is there."""
    folder = run_coupled(tmp_path, 0.505, 0.495, ripple_vpk=ripple_vpk)
    if reason is None:
        assert ripple.measure(folder)["psrr_db"] == pytest.approx(40, abs=0.01)
    else:
        with pytest.raises(MeasureError, match=reason):
            ripple.measure(folder)


@pytest.mark.parametrize("couple_p, couple_n, passes", [
    (0, 0, False),
    (0.00099, 0.00099, False),
    (0.00101, 0.00101, True),
])
def test_if_must_follow_the_supply(tmp_path, couple_p, couple_n, passes):
    """An IF common mode more than 60 dB under the ripple fails, rather than reading as a high rejection."""
    folder = run_coupled(tmp_path, couple_p, couple_n)
    if passes:
        assert ripple.measure(folder)["cm_db"] == pytest.approx(-20 * math.log10(0.00101), abs=0.01)
    else:
        with pytest.raises(MeasureError, match="do not follow the supply"):
            ripple.measure(folder)


def test_balanced_if_has_no_ratio(tmp_path):
    """Exactly equal pins leave no differential at all, and the ratio is refused."""
    lines = [" ".join(ripple.COLUMNS)]
    for index in range(20001):
        moment = index * 10e-12
        supply = 1.2 + 0.01 * math.sin(2 * math.pi * RIPPLE_HZ * moment)
        lines.append(f"{moment:.6e} {supply / 2:.12e} {supply / 2:.12e} {supply:.12e}")
    (tmp_path / ripple.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no 10 MHz component in the differential"):
        ripple.measure(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        ripple.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("time v(ifp) v(ifn)\n0 1 1\n1e-11 1 1\n", "no column v\\(vdd\\)"),
    (" ".join(ripple.COLUMNS) + "\n0 0.8 0.8 1.2\n1e-11 0.8 0.8 --\n", "not a number"),
    (" ".join(ripple.COLUMNS) + "\n0 0.8 0.8 1.2\n1e-11 0.8 0.8\n", "3 values under 4 names"),
    (" ".join(ripple.COLUMNS) + "\n0 0.8 0.8 1.2\n1e-11 0.8 nan 1.2\n", "not finite"),
])
def test_garbled_run_fails(tmp_path, text, reason):
    (tmp_path / ripple.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        ripple.measure(tmp_path)


def test_run_too_short_fails(tmp_path):
    folder = run_coupled(tmp_path, 0.505, 0.495)
    lines = (folder / ripple.DATA).read_text().splitlines()
    (folder / ripple.DATA).write_text("\n".join(lines[:len(lines) * 9 // 10]) + "\n")
    with pytest.raises(MeasureError, match="not the window"):
        ripple.measure(folder)
