import math
import re
from pathlib import Path

import pytest

from cusp_cells.measure import conversion, twotone
from cusp_cells.measure.conditions import LO_HZ, TWOTONE_HZ, TWOTONE_STEP_S
from cusp_cells.measure.spectrum import amplitude, resample, window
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


def loaded_gain(folder, **values):
    """The conversion bench on the loaded stand-in, with its parameters set as a row's at would set them."""
    deck = (ROOT / "benches" / "conversion.sp").read_text()
    for name, value in values.items():
        deck, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", deck, flags=re.M)
        assert count == 1, f"the deck has no .param {name}"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    ngspice.run(folder / "run", CASES / "mixer_loaded.sp", folder / "deck.sp")
    return conversion.measure(folder / "run")["gain_db"]


def db(value):
    return 20 * math.log10(value)


@pytest.mark.parametrize("values, change_db", [
    ({"lo_vpk": 0.566}, db(0.566 / 0.4)),
    ({"lo_vpk": 0.283}, db(0.283 / 0.4)),
    # one pole of 2 kohm with 5 pF against 1 pF
    ({"if_cload": "5p"}, db(abs(1 / complex(1, 2 * math.pi * 10e6 * 2e3 * 5e-12)))
     - db(abs(1 / complex(1, 2 * math.pi * 10e6 * 2e3 * 1e-12)))),
    # 10 kohm across the pins against 4 kohm of source, with the 1 pF pole of the parallel resistance
    ({"if_rdiff": "10k"}, db(abs(10 / 14 / complex(1, 2 * math.pi * 10e6 * (2e3 * 5e3 / 7e3) * 1e-12)))
     - db(abs(1 / complex(1, 2 * math.pi * 10e6 * 2e3 * 1e-12)))),
])
def test_each_conversion_parameter_moves_the_gain(tmp_path, values, change_db):
    """No row can pass on a parameter that the deck ignores: each moves the stand-in's gain by its hand value."""
    default = loaded_gain(tmp_path / "default")
    assert default == pytest.approx(db(abs(1 / complex(1, 2 * math.pi * 10e6 * 2e3 * 1e-12))), abs=0.1)
    assert loaded_gain(tmp_path / "changed", **values) - default == pytest.approx(change_db, abs=0.05)


# a 100 ps grid keeps the tables small and still samples the 2.45 GHz tones at four points a period; the
# measurement resamples them onto the same grid, which leaves them as they are
TONE_STEP = 100e-12
FIRST_HZ, SECOND_HZ = TWOTONE_HZ


def tone_grid(stop=twotone.LATER[1]):
    return [index * TONE_STEP for index in range(int(round(stop / TONE_STEP)) + 1)]


def write_twotone(folder, high_drops, low_drops, low_drifts=(0.0, 0.0), levels=(-25.0, -30.0), times=None):
    """One run: two tones at the upper level until the step, then at the lower level. At the IF the fundamentals are
    10 dB up; the products lie high_drops below them in the window at the upper level, low_drops below them in the
    later window at the lower level and low_drifts lower in the earlier one. The settling spans carry 2 mV more at
    the lower product's frequency, which only a misplaced window would read."""
    def tones(pin_dbm, drops):
        tone = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
        fundamental = tone * math.sqrt(10)
        return tone, fundamental, [fundamental * 10 ** (-drop / 20) for drop in drops]

    high = tones(levels[0], high_drops)
    later = tones(levels[1], low_drops)
    earlier = (later[0], later[1], [value * 10 ** (-drift / 20) for value, drift in zip(later[2], low_drifts)])
    lines = [" ".join(twotone.COLUMNS)]
    for moment in times or tone_grid():
        if moment < twotone.HIGH[0] - 1e-15:
            tone, fundamental, (lower, upper) = high[0], high[1], (high[2][0] + 2e-3, high[2][1])
        elif moment < twotone.HIGH[1] - 1e-15:
            tone, fundamental, (lower, upper) = high
        elif moment < twotone.EARLIER[0] - 1e-15:
            tone, fundamental, (lower, upper) = later[0], later[1], (later[2][0] + 2e-3, later[2][1])
        elif moment < twotone.LATER[0] - 1e-15:
            tone, fundamental, (lower, upper) = earlier
        else:
            tone, fundamental, (lower, upper) = later
        rf = tone / 2 * (math.sin(2 * math.pi * FIRST_HZ * moment) + math.sin(2 * math.pi * SECOND_HZ * moment))
        out = (fundamental * (math.cos(2 * math.pi * 10e6 * moment) + math.cos(2 * math.pi * 12.5e6 * moment))
               + lower * math.cos(2 * math.pi * 7.5e6 * moment) + upper * math.cos(2 * math.pi * 15e6 * moment)) / 2
        lines.append(f"{moment:.6e} {0.8 + out:.12e} {0.8 - out:.12e} {rf:.12e} {-rf:.12e}")
    (folder / twotone.DATA).write_text("\n".join(lines) + "\n")


def test_products_are_clear_of_even_orders():
    """Third-order products at 7.5 MHz and 15 MHz, and no product of order 2 or 4 on either."""
    first_if, second_if = (tone - LO_HZ for tone in TWOTONE_HZ)
    assert (2 * first_if - second_if, 2 * second_if - first_if) == pytest.approx((7.5e6, 15e6))
    even = {abs(m * FIRST_HZ + n * SECOND_HZ - k * LO_HZ)
            for m in range(-4, 5) for n in range(-4, 5) for k in (0, 1, 2)
            if abs(m) + abs(n) in (2, 4) and m + n == k}
    assert min(abs(frequency - product) for frequency in even for product in (7.5e6, 15e6)) >= 2.5e6 - 1


def test_windows_hold_whole_periods_and_follow_the_step():
    for start, stop in (twotone.HIGH, twotone.EARLIER, twotone.LATER):
        assert (stop - start) * 2.5e6 == pytest.approx(1.0)
    assert twotone.HIGH[1] <= TWOTONE_STEP_S < twotone.EARLIER[0]
    assert twotone.EARLIER[1] == pytest.approx(twotone.LATER[0])


@pytest.mark.parametrize("low, high, worst", [
    ((50.0, 60.0), (40.0, 50.0), -5.0),
    ((60.0, 50.0), (50.0, 40.0), -5.0),
    ((49.98, 60.0), (39.98, 50.0), -5.01),
])
def test_worse_side_is_taken(tmp_path, low, high, worst):
    write_twotone(tmp_path, high, low)
    figures = twotone.measure(tmp_path, grid=TONE_STEP)
    assert figures["iip3_dbm"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("rise, passes", [(2.51, True), (3.49, True), (2.49, False), (3.51, False)])
def test_slope_window(tmp_path, side, rise, passes):
    # the fundamentals rise 5 dB, so the drop to the product shrinks by (rise - 1) * 5 dB
    high = [40.0, 40.0]
    high[side] = 50.0 - (rise - 1) * 5
    write_twotone(tmp_path, high, (50.0, 50.0))
    if passes:
        assert twotone.measure(tmp_path, grid=TONE_STEP)[f"slope_{twotone.SIDES[side]}"] == pytest.approx(rise, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match=f"the {twotone.SIDES[side]} product .* not third order"):
            twotone.measure(tmp_path, grid=TONE_STEP)


@pytest.mark.parametrize("low, high", [((50.0, 65.0), (40.0, 58.0)), ((65.0, 50.0), (58.0, 40.0))])
def test_slope_is_held_on_the_better_side_too(tmp_path, low, high):
    # the side 65 dB down does not set the figure, and rises 2.4 dB/dB
    write_twotone(tmp_path, high, low)
    with pytest.raises(MeasureError, match="rises 2.4 dB/dB"):
        twotone.measure(tmp_path, grid=TONE_STEP)


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("drift, passes", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_stationarity_window(tmp_path, side, drift, passes):
    drifts = [0.0, 0.0]
    drifts[side] = drift
    write_twotone(tmp_path, (40.0, 40.0), (50.0, 50.0), drifts)
    if passes:
        figures = twotone.measure(tmp_path, grid=TONE_STEP)
        assert figures["drift_db"] == pytest.approx(abs(drift), abs=1e-3)
        assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match=f"-30 dBm the {twotone.SIDES[side]} product moves .* not settled"):
            twotone.measure(tmp_path, grid=TONE_STEP)


def test_figure_comes_from_the_later_window(tmp_path):
    # the earlier window would read both intercepts 0.2 dB lower and both slopes 2.92 dB/dB
    write_twotone(tmp_path, (40.0, 40.0), (50.0, 50.0), low_drifts=(-0.4, -0.4))
    figures = twotone.measure(tmp_path, grid=TONE_STEP)
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["iip3_high_dbm"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["slope_lower"] == pytest.approx(3.0, abs=1e-3)
    assert figures["slope_upper"] == pytest.approx(3.0, abs=1e-3)
    assert figures["drift_db"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("levels, reason", [
    ((-30.0, -30.0), "window at 150 ns sees -30 dBm"),
    ((-25.0, -25.0), "window at 600 ns sees -25 dBm"),
    ((-30.0, -25.0), "window at 150 ns sees -30 dBm"),
    ((-26.49, -31.49), None),
    ((-23.51, -28.51), None),
    ((-26.51, -30.0), "window at 150 ns sees -26.5 dBm"),
    ((-25.0, -28.49), "window at 600 ns sees -28.5 dBm"),
])
def test_level_of_each_window(tmp_path, levels, reason):
    """A step that came late, early or not at all puts a window at the wrong level; 1.49 dB off is read."""
    write_twotone(tmp_path, (40.0, 40.0), (50.0, 50.0), levels=levels)
    if reason is None:
        assert twotone.measure(tmp_path, grid=TONE_STEP)["pin_dbm"] == pytest.approx(levels[1], abs=1e-3)
    else:
        with pytest.raises(MeasureError, match=reason):
            twotone.measure(tmp_path, grid=TONE_STEP)


@pytest.mark.parametrize("apart, passes", [(1.01, True), (0.99, False)])
def test_levels_too_close_fail(tmp_path, apart, passes, monkeypatch):
    # with the level check eased, the slope itself refuses levels under 1 dB apart
    monkeypatch.setattr(twotone, "LEVEL_TOLERANCE_DB", 5.0)
    write_twotone(tmp_path, (50.0 - 2 * apart, 50.0 - 2 * apart), (50.0, 50.0), levels=(-30.0 + apart, -30.0))
    if passes:
        assert twotone.measure(tmp_path, grid=TONE_STEP)["slope_lower"] == pytest.approx(3.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="too close for a slope"):
            twotone.measure(tmp_path, grid=TONE_STEP)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        twotone.measure(tmp_path, grid=TONE_STEP)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("time v(ifp) v(ifn)\n0 1 1\n1e-10 1 1\n", "no column"),
    (" ".join(twotone.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-10 0.8 0.8 0 nan\n", "not finite"),
    (" ".join(twotone.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-10 0.8 0.8 0 --\n", "not a number"),
    (" ".join(twotone.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-10 0.8 0.8 0\n", "4 values under 5 names"),
    (" ".join(twotone.COLUMNS) + "\n0 0.8 0.8 0 0\n1e-10 0.8 0.8 0 0\n", "only 2 samples, too few"),
    (" ".join(twotone.COLUMNS) + "\n" + "\n".join(f"{moment} 0.8 0.8 0 0" for moment in (0, 2e-11, 1e-11, 3e-11, 4e-11))
     + "\n", "do not rise"),
])
def test_bad_twotone_input_fails(tmp_path, text, reason):
    (tmp_path / twotone.DATA).write_text(text)
    with pytest.raises(MeasureError, match=reason):
        twotone.measure(tmp_path, grid=TONE_STEP)


@pytest.mark.parametrize("stop", [twotone.LATER[1] - 20e-9, twotone.EARLIER[1], twotone.HIGH[1]])
def test_truncated_twotone_fails(tmp_path, stop):
    write_twotone(tmp_path, (40.0, 40.0), (50.0, 50.0), times=tone_grid(stop))
    with pytest.raises(MeasureError, match=r"not the window|only \d+ samples"):
        twotone.measure(tmp_path, grid=TONE_STEP)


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

    # resampled from the bench's 20 ps points, the intercept reads within 0.002 dB of its hand value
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


def test_start_up_transient_stays_off_the_figure(tmp_path):
    """The cubic with a start-up transient that still lies on the products at 150 ns: the upper level's window
    carries some of it, but the figure comes from the lower level after 600 ns and reads its hand value."""
    ngspice.run(tmp_path, CASES / "mixer_cubic_lasting_transient.sp", ROOT / "benches" / "twotone.sp")
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(hand_intercept(figures["pin_dbm"], 0.03), abs=0.05)
    assert figures["drift_db"] < 0.01


def test_step_transient_is_rejected(tmp_path):
    """The cubic with an IF transient from the level step that still lies on the products in the earlier window
    fails."""
    ngspice.run(tmp_path, CASES / "mixer_cubic_step_transient.sp", ROOT / "benches" / "twotone.sp")
    with pytest.raises(MeasureError, match="-30 dBm the (lower|upper) product moves .* not settled"):
        twotone.measure(tmp_path)


def test_even_orders_stay_off_the_products(tmp_path):
    """Second- and fourth-order terms 25 dB to 38 dB above the products leave the cubic's intercept as it is."""
    ngspice.run(tmp_path, CASES / "mixer_even_order.sp", ROOT / "benches" / "twotone.sp")
    figures = twotone.measure(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(hand_intercept(figures["pin_dbm"], 0.05), abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-1.761, abs=0.1)

    # the leak must be there for the case to mean anything
    table = resample(read_table(tmp_path / twotone.DATA, twotone.COLUMNS), twotone.COLUMNS[1:], twotone.GRID_S)
    picked, times = window(table, *twotone.LATER, twotone.COLUMNS[1:])
    output = [p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])]
    products = [amplitude(output, times, frequency) for frequency in (7.5e6, 15e6)]
    for frequency in (2.5e6, 20e6, 22.5e6):
        assert amplitude(output, times, frequency) > 10 * max(products)
