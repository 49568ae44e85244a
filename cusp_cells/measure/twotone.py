import math
import sys

from .conditions import (LO_HZ, TWOTONE_DBM, TWOTONE_HIGH_S, TWOTONE_HZ, TWOTONE_LOW_EARLIER_S, TWOTONE_LOW_LATER_S,
                         TWOTONE_STEP_S)
from .spectrum import amplitude, dbm_50, resample, window
from .table import MeasureError, main, read_table

DATA = "twotone.dat"
COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]
SIDES = ("lower", "upper")
HIGH = TWOTONE_HIGH_S
EARLIER = TWOTONE_LOW_EARLIER_S
LATER = TWOTONE_LOW_LATER_S
DRIFT_DB = 0.5
SLOPE = 3.0
SLOPE_TOLERANCE = 0.5
# Each window's input power must lie within this of its level, so that a step that came late or not at all fails
# (5 dB off). The RF pins of revision B, with its larger coupling arrays and 2.5 kohm gate resistors, read 0.5 dB to
# 0.6 dB under the source's level, so the tolerance is not tighter.
LEVEL_TOLERANCE_DB = 1.5
GRID_S = 10e-12


def sides(table, start, stop):
    """Input power per tone in dBm, and each side's fundamental and product at the IF in dBV, over one window."""
    picked, times = window(table, start, stop, COLUMNS[1:])
    output = [p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])]
    drive = [p - n for p, n in zip(picked["v(rfp)"], picked["v(rfn)"])]
    first, second = TWOTONE_HZ
    inputs = [dbm_50(amplitude(drive, times, tone)) for tone in TWOTONE_HZ]
    fundamentals = {"lower": first - LO_HZ, "upper": second - LO_HZ}
    products = {"lower": 2 * first - second - LO_HZ, "upper": 2 * second - first - LO_HZ}
    found = {}
    for side in SIDES:
        fundamental = amplitude(output, times, fundamentals[side])
        product = amplitude(output, times, products[side])
        if fundamental <= 0 or product <= 0:
            raise MeasureError(f"no {side} fundamental or product at the IF")
        found[side] = (20 * math.log10(fundamental), 20 * math.log10(product))
    return sum(inputs) / 2, found


def at_level(level, nominal_dbm, start):
    """A window's reading, once its input power lies at the level that the deck applies then."""
    pin_dbm = level[0]
    if abs(pin_dbm - nominal_dbm) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"the window at {start * 1e9:g} ns sees {pin_dbm:.3g} dBm a tone at the RF pins, not about "
                           f"{nominal_dbm:g} dBm; the level step must come at {TWOTONE_STEP_S * 1e9:g} ns")
    return level


def settled(table):
    """The later window at the lower level, once each product agrees with the earlier window; and the drift."""
    low_dbm = TWOTONE_DBM[1]
    _, earlier = at_level(sides(table, *EARLIER), low_dbm, EARLIER[0])
    pin_dbm, later = at_level(sides(table, *LATER), low_dbm, LATER[0])
    drifts = {side: later[side][1] - earlier[side][1] for side in SIDES}
    for side, drift in drifts.items():
        if abs(drift) > DRIFT_DB:
            raise MeasureError(f"at {low_dbm:g} dBm the {side} product moves {drift:+.3g} dB from the window at "
                               f"{EARLIER[0] * 1e9:g} ns to the one at {LATER[0] * 1e9:g} ns, more than "
                               f"{DRIFT_DB:g} dB, so the run has not settled")
    return (pin_dbm, later), max(abs(drift) for drift in drifts.values())


def intercept(pin_dbm, fundamental_db, product_db):
    return pin_dbm + (fundamental_db - product_db) / 2


def worse_side(pin_dbm, found):
    """The side with the lower input intercept; the lower side of equal ones."""
    return min(SIDES, key=lambda side: intercept(pin_dbm, *found[side]))


def worst_intercept(pin_dbm, found):
    """The lower of the two sides' input intercepts, in dBm."""
    return intercept(pin_dbm, *found[worse_side(pin_dbm, found)])


def slope(low, high):
    """Rise of each side's product per dB of input between the two levels."""
    (pin_low, found_low), (pin_high, found_high) = low, high
    if pin_high - pin_low < 1.0:
        raise MeasureError(f"the two levels are {pin_high - pin_low:.3g} dB apart, too close for a slope")
    return [(found_high[side][1] - found_low[side][1]) / (pin_high - pin_low) for side in SIDES]


def measure(folder, grid=GRID_S):
    table = resample(read_table(folder / DATA, COLUMNS), COLUMNS[1:], grid)
    high = at_level(sides(table, *HIGH), TWOTONE_DBM[0], HIGH[0])
    low, drift = settled(table)
    rises = slope(low, high)
    for side, rise in zip(SIDES, rises):
        if abs(rise - SLOPE) > SLOPE_TOLERANCE:
            raise MeasureError(f"the {side} product rises {rise:.3g} dB/dB between the levels, outside {SLOPE:g} +- "
                               f"{SLOPE_TOLERANCE:g}, so it is not third order")
    return {
        "iip3_dbm": worst_intercept(*low),
        "iip3_high_dbm": worst_intercept(*high),
        "pin_dbm": low[0],
        "slope_lower": rises[0],
        "slope_upper": rises[1],
        "drift_db": drift,
    }


if __name__ == "__main__":
    sys.exit(main(measure))
