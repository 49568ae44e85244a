import math
import sys

from .conditions import LO_HZ
from .spectrum import amplitude, dbm_50, window
from .table import MeasureError, main, read_table

LOW = "twotone_low.dat"
HIGH = "twotone_high.dat"
COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]
START_S = 50e-9
STOP_S = 250e-9
TONES_HZ = (2.450e9, 2.455e9)
SLOPE = 3.0
SLOPE_TOLERANCE = 0.5


def sides(table, start=START_S, stop=STOP_S):
    """Input power per tone, and for each side its fundamental and product at the IF, in dBm and dBm-equivalent."""
    picked, times = window(table, start, stop, COLUMNS[1:])
    output = [p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])]
    drive = [p - n for p, n in zip(picked["v(rfp)"], picked["v(rfn)"])]
    first, second = TONES_HZ
    inputs = [dbm_50(amplitude(drive, times, tone)) for tone in TONES_HZ]
    low_if = first - LO_HZ
    high_if = second - LO_HZ
    products = {"lower": 2 * first - second - LO_HZ, "upper": 2 * second - first - LO_HZ}
    fundamentals = {"lower": low_if, "upper": high_if}
    found = {}
    for side in ("lower", "upper"):
        fundamental = amplitude(output, times, fundamentals[side])
        product = amplitude(output, times, products[side])
        if fundamental <= 0 or product <= 0:
            raise MeasureError(f"no {side} fundamental or product at the IF")
        found[side] = (20 * math.log10(fundamental), 20 * math.log10(product))
    return sum(inputs) / 2, found


def intercept(pin_dbm, fundamental_db, product_db):
    return pin_dbm + (fundamental_db - product_db) / 2


def worse_side(pin_dbm, found):
    """The side with the lower input intercept; the lower side of equal ones."""
    return min(("lower", "upper"), key=lambda side: intercept(pin_dbm, *found[side]))


def worst_intercept(pin_dbm, found):
    """The lower of the two sides' input intercepts, in dBm."""
    return intercept(pin_dbm, *found[worse_side(pin_dbm, found)])


def slope(low, high):
    """Rise of each side's product per dB of input between the two levels."""
    (pin_low, found_low), (pin_high, found_high) = low, high
    if pin_high - pin_low < 1.0:
        raise MeasureError(f"the two levels are {pin_high - pin_low:.3g} dB apart, too close for a slope")
    rises = [(found_high[side][1] - found_low[side][1]) / (pin_high - pin_low) for side in ("lower", "upper")]
    return rises


def measure(folder):
    low = sides(read_table(folder / LOW, COLUMNS))
    high = sides(read_table(folder / HIGH, COLUMNS))
    rises = slope(low, high)

    # Only the side that gives the figure must be third order. Near a cancellation the other side's product
    # can be tens of dB lower and rise at any rate without bearing on the figure.
    side = worse_side(*low)
    rise = rises[0] if side == "lower" else rises[1]
    if abs(rise - SLOPE) > SLOPE_TOLERANCE:
        raise MeasureError(f"the {side} product rises {rise:.3g} dB/dB between the levels, outside {SLOPE:g} +- "
                           f"{SLOPE_TOLERANCE:g}, so the intercept is not third order")
    return {
        "iip3_dbm": worst_intercept(*low),
        "iip3_high_dbm": worst_intercept(*high),
        "pin_dbm": low[0],
        "slope_lower": rises[0],
        "slope_upper": rises[1],
    }


if __name__ == "__main__":
    sys.exit(main(measure))
