import math
from pathlib import Path

import pytest

from cusp_cells.measure import conversion, twotone
from cusp_cells.measure.table import MeasureError
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = 10e-12


def grid(stop):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


def write_conversion(folder, gain_db, rf_peak=0.01, idd=1.8e-3, times=None):
    output_peak = rf_peak * 10 ** (gain_db / 20)
    lines = [" ".join(conversion.COLUMNS)]
    for moment in times or grid(150e-9):
        rf = rf_peak / 2 * math.sin(2 * math.pi * 2.45e9 * moment)
        out = output_peak / 2 * math.cos(2 * math.pi * 10e6 * moment)
        lines.append(f"{moment:.6e} {0.8 + out:.12e} {0.8 - out:.12e} {rf:.12e} {-rf:.12e} {-idd:.12e}")
    (folder / conversion.DATA).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("gain_db", [9.99, 10.01, 13.0, -3.0])
def test_gain_and_current(tmp_path, gain_db):
    write_conversion(tmp_path, gain_db, idd=3.01e-3)
    figures = conversion.measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=1e-6)
    assert figures["idd_ma"] == pytest.approx(3.01, abs=1e-9)


def test_gain_window_too_short(tmp_path):
    write_conversion(tmp_path, 12.0, times=grid(120e-9))
    with pytest.raises(MeasureError, match="not the window"):
        conversion.measure(tmp_path)


def test_uneven_samples_fail(tmp_path):
    times = grid(150e-9)
    times[7000] += 3e-12
    write_conversion(tmp_path, 12.0, times=times)
    with pytest.raises(MeasureError, match="not evenly spaced"):
        conversion.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("time v(ifp)\n0 1\n1e-11 1\n", "no column"),
    (" ".join(conversion.COLUMNS) + "\n0 1 1 0 0 -1e-3\n1e-11 1 1 0 x -1e-3\n", "not a number"),
    (" ".join(conversion.COLUMNS) + "\n0 1 1 0 0 -1e-3\n1e-11 1 1 0 -1e-3\n", "5 values under 6 names"),
])
def test_bad_conversion_input_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / conversion.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        conversion.measure(tmp_path)


def test_supply_sense_swapped_fails(tmp_path):
    write_conversion(tmp_path, 12.0, idd=-1e-3)
    with pytest.raises(MeasureError, match="not a positive current"):
        conversion.measure(tmp_path)


def test_gain_against_multiplier_and_fourier(tmp_path):
    """An ideal multiplier of conversion gain 2 through the bench: the script, ngspice fourier and meas avg."""
    output = ngspice.run(tmp_path, CASES / "mixer_multiplier.sp", ROOT / "benches" / "conversion.sp",
                         CASES / "conversion_direct.sp")
    figures = conversion.measure(tmp_path)
    fourier = float(next(line.split()[2] for line in output.splitlines() if line.split()[:2] == ["1", "1e+07"]))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert 20 * math.log10(figures["if_mv"] * 1e-3 / fourier) == pytest.approx(0, abs=0.1)
    assert figures["idd_ma"] == pytest.approx(-ngspice.printed(output, "idd_direct") * 1e3, rel=1e-6)


def write_twotone(folder, name, pin_dbm, products_db, times=None):
    """Two tones of pin_dbm each at the RF pins, fundamentals 10 dB up and products as given, at the IF."""
    tone = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    fundamental = tone * math.sqrt(10)
    lower, upper = (fundamental * 10 ** (-drop / 20) for drop in products_db)
    lines = [" ".join(twotone.COLUMNS)]
    for moment in times or grid(250e-9):
        rf = tone / 2 * (math.sin(2 * math.pi * 2.45e9 * moment) + math.sin(2 * math.pi * 2.455e9 * moment))
        out = (fundamental * (math.cos(2 * math.pi * 10e6 * moment) + math.cos(2 * math.pi * 15e6 * moment))
               + lower * math.cos(2 * math.pi * 5e6 * moment) + upper * math.cos(2 * math.pi * 20e6 * moment)) / 2
        lines.append(f"{moment:.6e} {0.8 + out:.12e} {0.8 - out:.12e} {rf:.12e} {-rf:.12e}")
    (folder / name).write_text("\n".join(lines) + "\n")


def write_levels(folder, low_drops, high_drops):
    write_twotone(folder, twotone.LOW, -30.0, low_drops)
    write_twotone(folder, twotone.HIGH, -25.0, high_drops)


@pytest.mark.parametrize("low, high, worst", [
    ((50.0, 60.0), (40.0, 50.0), -5.0),
    ((60.0, 50.0), (50.0, 40.0), -5.0),
    ((49.98, 60.0), (39.98, 50.0), -5.01),
])
def test_worse_side_is_taken(tmp_path, low, high, worst):
    write_levels(tmp_path, low, high)
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("rise, passes", [(2.51, True), (3.49, True), (2.49, False), (3.51, False)])
def test_slope_window(tmp_path, rise, passes):
    # the fundamentals rise 5 dB, so the drop to the product shrinks by (rise - 1) * 5 dB
    low = (50.0, 50.0)
    high = (50.0 - (rise - 1) * 5, 50.0 - (rise - 1) * 5)
    write_levels(tmp_path, low, high)
    if passes:
        assert twotone.measure(tmp_path)["slope_lower"] == pytest.approx(rise, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="not third order"):
            twotone.measure(tmp_path)


@pytest.mark.parametrize("low, high, passes", [
    ((50.0, 65.0), (40.0, 58.0), True),
    ((65.0, 50.0), (58.0, 40.0), True),
    ((50.0, 65.0), (42.6, 50.0), False),
    ((65.0, 50.0), (50.0, 42.6), False),
])
def test_slope_is_judged_on_the_worse_side(tmp_path, low, high, passes):
    # the side 50 dB down sets the figure; the side 65 dB down rises 2.4 dB/dB in the passing cases
    write_levels(tmp_path, low, high)
    if passes:
        assert twotone.measure(tmp_path)["iip3_dbm"] == pytest.approx(-5.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="not third order"):
            twotone.measure(tmp_path)


def test_missing_level_fails(tmp_path):
    write_twotone(tmp_path, twotone.LOW, -30.0, (50.0, 50.0))
    with pytest.raises(MeasureError, match="no such file"):
        twotone.measure(tmp_path)


def test_truncated_twotone_fails(tmp_path):
    write_twotone(tmp_path, twotone.LOW, -30.0, (50.0, 50.0), times=grid(200e-9))
    write_twotone(tmp_path, twotone.HIGH, -25.0, (40.0, 40.0))
    with pytest.raises(MeasureError, match="not the window"):
        twotone.measure(tmp_path)


def test_iip3_against_cubic(tmp_path):
    """A memoryless cubic of known intercept through the bench, against the hand value with its compression."""
    ngspice.run(tmp_path, CASES / "mixer_cubic.sp", ROOT / "benches" / "twotone.sp")
    figures = twotone.measure(tmp_path)
    tone = math.sqrt(2 * 50 * 1e-3 * 10 ** (figures["pin_dbm"] / 10))
    fundamental = tone - 9 / 4 * tone ** 3 / 0.03
    product = 3 / 4 * tone ** 3 / 0.03
    hand = figures["pin_dbm"] + 10 * math.log10(fundamental / product)

    # linearize reads the 2.45 GHz tones 0.24 % low on the 10 ps grid, which moves the hand value by 0.04 dB
    assert figures["iip3_dbm"] == pytest.approx(hand, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-3.979, abs=0.1)
    assert figures["slope_lower"] == pytest.approx(3.0, abs=0.05)
