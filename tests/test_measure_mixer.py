import math
from pathlib import Path

import pytest

from cusp_cells.measure import conversion, twotone
from cusp_cells.measure.conditions import LO_HZ, TWOTONE_HZ
from cusp_cells.measure.spectrum import amplitude, window
from cusp_cells.measure.table import MeasureError, read_table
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


# a 100 ps grid keeps the tables small and still samples the 2.45 GHz tones at four points a period
TONE_STEP = 100e-12
FIRST_HZ, SECOND_HZ = TWOTONE_HZ


def tone_grid(stop=twotone.LATER[1]):
    return [index * TONE_STEP for index in range(int(round(stop / TONE_STEP)) + 1)]


def write_twotone(folder, name, pin_dbm, drops_db, drifts_db=(0.0, 0.0), times=None):
    """Two tones of pin_dbm each at the RF pins. At the IF the fundamentals are 10 dB up and the products drops_db
    below them in the later window, and drifts_db lower in the earlier one. The settling span carries 2 mV more at
    the lower product's frequency, which only a misplaced window would read."""
    tone = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    fundamental = tone * math.sqrt(10)
    later = [fundamental * 10 ** (-drop / 20) for drop in drops_db]
    earlier = [value * 10 ** (-drift / 20) for value, drift in zip(later, drifts_db)]
    lines = [" ".join(twotone.COLUMNS)]
    for moment in times or tone_grid():
        if moment < twotone.EARLIER[0] - 1e-15:
            lower, upper = later[0] + 2e-3, later[1]
        elif moment < twotone.LATER[0] - 1e-15:
            lower, upper = earlier
        else:
            lower, upper = later
        rf = tone / 2 * (math.sin(2 * math.pi * FIRST_HZ * moment) + math.sin(2 * math.pi * SECOND_HZ * moment))
        out = (fundamental * (math.cos(2 * math.pi * 10e6 * moment) + math.cos(2 * math.pi * 12.5e6 * moment))
               + lower * math.cos(2 * math.pi * 7.5e6 * moment) + upper * math.cos(2 * math.pi * 15e6 * moment)) / 2
        lines.append(f"{moment:.6e} {0.8 + out:.12e} {0.8 - out:.12e} {rf:.12e} {-rf:.12e}")
    (folder / name).write_text("\n".join(lines) + "\n")


def write_levels(folder, low_drops, high_drops, low_drifts=(0.0, 0.0), high_drifts=(0.0, 0.0)):
    write_twotone(folder, twotone.LOW, -30.0, low_drops, low_drifts)
    write_twotone(folder, twotone.HIGH, -25.0, high_drops, high_drifts)


def test_products_are_clear_of_even_orders():
    """Third-order products at 7.5 MHz and 15 MHz, and no product of order 2 or 4 on either."""
    first_if, second_if = (tone - LO_HZ for tone in TWOTONE_HZ)
    assert (2 * first_if - second_if, 2 * second_if - first_if) == pytest.approx((7.5e6, 15e6))
    even = {abs(m * FIRST_HZ + n * SECOND_HZ - k * LO_HZ)
            for m in range(-4, 5) for n in range(-4, 5) for k in (0, 1, 2)
            if abs(m) + abs(n) in (2, 4) and m + n == k}
    assert min(abs(frequency - product) for frequency in even for product in (7.5e6, 15e6)) >= 2.5e6 - 1


@pytest.mark.parametrize("low, high, worst", [
    ((50.0, 60.0), (40.0, 50.0), -5.0),
    ((60.0, 50.0), (50.0, 40.0), -5.0),
    ((49.98, 60.0), (39.98, 50.0), -5.01),
])
def test_worse_side_is_taken(tmp_path, low, high, worst):
    write_levels(tmp_path, low, high)
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("rise, passes", [(2.51, True), (3.49, True), (2.49, False), (3.51, False)])
def test_slope_window(tmp_path, side, rise, passes):
    # the fundamentals rise 5 dB, so the drop to the product shrinks by (rise - 1) * 5 dB
    high = [40.0, 40.0]
    high[side] = 50.0 - (rise - 1) * 5
    write_levels(tmp_path, (50.0, 50.0), high)
    if passes:
        assert twotone.measure(tmp_path)[f"slope_{twotone.SIDES[side]}"] == pytest.approx(rise, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match=f"the {twotone.SIDES[side]} product .* not third order"):
            twotone.measure(tmp_path)


@pytest.mark.parametrize("low, high", [((50.0, 65.0), (40.0, 58.0)), ((65.0, 50.0), (58.0, 40.0))])
def test_slope_is_held_on_the_better_side_too(tmp_path, low, high):
    # the side 65 dB down does not set the figure, and rises 2.4 dB/dB
    write_levels(tmp_path, low, high)
    with pytest.raises(MeasureError, match="rises 2.4 dB/dB"):
        twotone.measure(tmp_path)


@pytest.mark.parametrize("level", [twotone.LOW, twotone.HIGH])
@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("drift, passes", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_stationarity_window(tmp_path, level, side, drift, passes):
    drifts = [0.0, 0.0]
    drifts[side] = drift
    write_levels(tmp_path, (50.0, 50.0), (40.0, 40.0), *(
        (drifts, (0.0, 0.0)) if level == twotone.LOW else ((0.0, 0.0), drifts)))
    if passes:
        figures = twotone.measure(tmp_path)
        assert figures["drift_db"] == pytest.approx(abs(drift), abs=1e-3)
        assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match=f"{level}: the {twotone.SIDES[side]} product moves .* not settled"):
            twotone.measure(tmp_path)


def test_figure_comes_from_the_later_window(tmp_path):
    # the earlier window would read both intercepts 0.2 dB lower and both slopes 2.92 dB/dB
    write_levels(tmp_path, (50.0, 50.0), (40.0, 40.0), low_drifts=(-0.4, -0.4))
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["slope_lower"] == pytest.approx(3.0, abs=1e-3)
    assert figures["slope_upper"] == pytest.approx(3.0, abs=1e-3)
    assert figures["drift_db"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("apart, passes", [(1.01, True), (0.99, False)])
def test_levels_too_close_fail(tmp_path, apart, passes):
    write_twotone(tmp_path, twotone.LOW, -30.0, (50.0, 50.0))
    write_twotone(tmp_path, twotone.HIGH, -30.0 + apart, (50.0 - 2 * apart, 50.0 - 2 * apart))
    if passes:
        assert twotone.measure(tmp_path)["slope_lower"] == pytest.approx(3.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="too close for a slope"):
            twotone.measure(tmp_path)


def test_missing_level_fails(tmp_path):
    write_twotone(tmp_path, twotone.LOW, -30.0, (50.0, 50.0))
    with pytest.raises(MeasureError, match="no such file"):
        twotone.measure(tmp_path)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("time v(ifp) v(ifn)\n0 1 1\n1e-10 1 1\n", "no column"),
    (" ".join(twotone.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-10 0.8 0.8 0 nan\n", "not finite"),
    (" ".join(twotone.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-10 0.8 0.8 0 --\n", "not a number"),
    (" ".join(twotone.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-10 0.8 0.8 0\n", "4 values under 5 names"),
    (" ".join(twotone.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-10 0.8 0.8 0 0\n", "only 0 samples"),
])
def test_bad_twotone_input_fails(tmp_path, text, reason):
    write_twotone(tmp_path, twotone.LOW, -30.0, (50.0, 50.0))
    (tmp_path / twotone.HIGH).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        twotone.measure(tmp_path)


@pytest.mark.parametrize("stop", [twotone.LATER[1] - 20e-9, twotone.EARLIER[1]])
def test_truncated_twotone_fails(tmp_path, stop):
    write_twotone(tmp_path, twotone.LOW, -30.0, (50.0, 50.0))
    write_twotone(tmp_path, twotone.HIGH, -25.0, (40.0, 40.0), times=tone_grid(stop))
    with pytest.raises(MeasureError, match=r"not the window|only \d+ samples"):
        twotone.measure(tmp_path)


def hand_intercept(pin_dbm, cube):
    """IIP3 of y = x - x^3 / cube for two equal tones at pin_dbm, with the compression of the fundamental."""
    tone = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    fundamental = tone - 9 / 4 * tone ** 3 / cube
    product = 3 / 4 * tone ** 3 / cube
    return pin_dbm + 10 * math.log10(fundamental / product)


def test_iip3_against_cubic(tmp_path):
    """A memoryless cubic of known intercept through the bench, against the hand value with its compression."""
    ngspice.run(tmp_path, CASES / "mixer_cubic.sp", ROOT / "benches" / "twotone.sp")
    figures = twotone.measure(tmp_path)

    # linearize reads the 2.45 GHz tones 0.24 % low on the 10 ps grid, which moves the hand value by 0.03 dB
    assert figures["iip3_dbm"] == pytest.approx(hand_intercept(figures["pin_dbm"], 0.03), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-3.979, abs=0.1)
    assert figures["slope_lower"] == pytest.approx(3.0, abs=0.05)
    assert figures["slope_upper"] == pytest.approx(3.0, abs=0.05)
    assert figures["drift_db"] < 0.01


def test_settled_transient_reads_hand_value(tmp_path):
    """The cubic with an IF transient that is gone before the earlier window reads its hand value."""
    ngspice.run(tmp_path, CASES / "mixer_cubic_quick_transient.sp", ROOT / "benches" / "twotone.sp")
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(hand_intercept(figures["pin_dbm"], 0.03), abs=0.05)
    assert figures["drift_db"] < 0.05


def test_lasting_transient_is_rejected(tmp_path):
    """The cubic with an IF transient that still lies on the products in the earlier window fails."""
    ngspice.run(tmp_path, CASES / "mixer_cubic_lasting_transient.sp", ROOT / "benches" / "twotone.sp")
    with pytest.raises(MeasureError, match=f"{twotone.LOW}: the lower product moves .* not settled"):
        twotone.measure(tmp_path)


def test_even_orders_stay_off_the_products(tmp_path):
    """Second- and fourth-order terms 25 dB to 38 dB above the products leave the cubic's intercept as it is."""
    ngspice.run(tmp_path, CASES / "mixer_even_order.sp", ROOT / "benches" / "twotone.sp")
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(hand_intercept(figures["pin_dbm"], 0.05), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-1.761, abs=0.1)

    # the leak must be there for the case to mean anything
    picked, times = window(read_table(tmp_path / twotone.LOW, twotone.COLUMNS), *twotone.LATER, twotone.COLUMNS[1:])
    output = [p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])]
    products = [amplitude(output, times, frequency) for frequency in (7.5e6, 15e6)]
    for frequency in (2.5e6, 20e6, 22.5e6):
        assert amplitude(output, times, frequency) > 10 * max(products)
