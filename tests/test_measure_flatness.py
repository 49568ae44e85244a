import math
import re
from pathlib import Path

import pytest

from cusp_cells.measure import flatness
from cusp_cells.measure.conditions import FLATNESS_HZ, FLATNESS_WINDOW_S, LO_HZ
from cusp_cells.measure.table import MeasureError
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_tones(folder, gains, stop="250n"):
    """The stand-in deck of known per-tone gains, run with its gains and run length set."""
    deck = (CASES / "flatness_tones.sp").read_text()
    for megahertz, value in zip((5, 10, 15), gains):
        deck, count = re.subn(rf"^\.param g{megahertz}_db=\S+$", f".param g{megahertz}_db={value}", deck, flags=re.M)
        assert count == 1
    deck, count = re.subn(r"^tran 10p 250n ", f"tran 10p {stop} ", deck, flags=re.M)
    assert count == 1
    (folder / "tones.sp").write_text(deck)
    ngspice.run(folder / "run", folder / "tones.sp")
    return folder / "run"


def test_window_holds_whole_periods():
    start, stop = FLATNESS_WINDOW_S
    for tone in (*FLATNESS_HZ, LO_HZ, *(tone - LO_HZ for tone in FLATNESS_HZ)):
        periods = tone * (stop - start)
        assert periods == pytest.approx(round(periods), abs=1e-6)


@pytest.mark.parametrize("gains, tilt", [
    ((10.0, 10.2, 10.51), 0.51),
    ((10.0, 10.2, 10.49), 0.49),
    ((10.51, 10.2, 10.0), 0.51),
    ((10.49, 10.2, 10.0), 0.49),
    ((10.2, 10.51, 10.0), 0.51),
    ((10.2, 10.0, 10.49), 0.49),
])
def test_tilt_of_known_gains(tmp_path, gains, tilt):
    """Largest and smallest gain at each place, just past the 0.5 dB limit and just under it."""
    figures = flatness.measure(run_tones(tmp_path, gains))
    for megahertz, value in zip((5, 10, 15), gains):
        assert figures[f"gain{megahertz}_db"] == pytest.approx(value, abs=0.03)
    assert figures["tilt_db"] == pytest.approx(tilt, abs=0.002)


def test_run_too_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="not the window"):
        flatness.measure(run_tones(tmp_path, (10.0, 10.0, 10.0), stop="240n"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        flatness.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("time v(ifp) v(ifn)\n0 1 1\n1e-11 1 1\n", "no column"),
    (" ".join(flatness.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-11 0.8 0.8 0 x\n", "not a number"),
    (" ".join(flatness.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-11 0.8 0.8 0\n", "4 values under 5 names"),
    (" ".join(flatness.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-11 0.8 0.8 0 inf\n", "not finite"),
])
def test_garbled_run_fails(tmp_path, text, reason):
    (tmp_path / flatness.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        flatness.measure(tmp_path)


def write_tones(folder, levels_dbm, gain_db=10.0):
    """The three tones at the given levels a tone, each IF tone gain_db above its RF tone, on a 20 ps grid."""
    step = 20e-12
    peaks = [math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) for level in levels_dbm]
    lines = [" ".join(flatness.COLUMNS)]
    for index in range(int(round(FLATNESS_WINDOW_S[1] / step)) + 1):
        moment = index * step
        rf = sum(peak / 2 * math.sin(2 * math.pi * tone * moment) for peak, tone in zip(peaks, FLATNESS_HZ))
        out = sum(peak / 2 * 10 ** (gain_db / 20) * math.cos(2 * math.pi * (tone - LO_HZ) * moment)
                  for peak, tone in zip(peaks, FLATNESS_HZ))
        lines.append(f"{moment:.6e} {0.8 + out:.12e} {0.8 - out:.12e} {rf:.12e} {-rf:.12e}")
    (folder / flatness.DATA).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("levels, reason", [
    ((-30.0, -30.0, -30.0), None),
    ((-31.49, -28.51, -30.0), None),
    ((-31.51, -30.0, -30.0), "2.445 GHz has -31.5 dBm"),
    ((-30.0, -28.49, -30.0), "2.45 GHz has -28.5 dBm"),
    ((-30.0, -30.0, -200.0), "2.455 GHz has -200 dBm"),
])
def test_level_of_each_tone(tmp_path, levels, reason):
    """A tone that is missing or off its level fails, and 1.49 dB off is read."""
    write_tones(tmp_path, levels)
    if reason is None:
        assert flatness.measure(tmp_path)["tilt_db"] == pytest.approx(0, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match=reason):
            flatness.measure(tmp_path)


def test_tilt_against_one_pole(tmp_path):
    """A multiplier of gain 2 with one IF pole at 26.53 MHz through the bench, against the pole's hand tilt."""
    ngspice.run(tmp_path, CASES / "mixer_if_pole.sp", ROOT / "benches" / "flatness.sp")
    figures = flatness.measure(tmp_path)
    pole = 1 / (2 * math.pi * 2e3 * 3e-12)
    hand = {megahertz: 20 * math.log10(2) - 10 * math.log10(1 + (megahertz * 1e6 / pole) ** 2)
            for megahertz in (5, 10, 15)}
    # linearizing the 20 ps points reads every RF tone about 0.9 % low, so the gains read high alike
    for megahertz, value in hand.items():
        assert figures[f"gain{megahertz}_db"] == pytest.approx(value, abs=0.1)
    assert figures["tilt_db"] == pytest.approx(hand[5] - hand[15], abs=0.005)
