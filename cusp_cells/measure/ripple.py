import math
import sys

from .conditions import RIPPLE_HZ, RIPPLE_PEAK_V, RIPPLE_WINDOW_S
from .spectrum import amplitude, window
from .table import MeasureError, main, read_table

DATA = "ripple.dat"
COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(vdd)"]
# the ripple read back at the vdd pin must match the deck's within this fraction, so that a deck whose ripple
# went missing or reached the pin through a divider fails instead of reading as a high rejection
RIPPLE_TOLERANCE = 0.02
# each IF pin hangs on its load from vdd, so a common mode this far under the ripple means that the IF pins were
# not reached, and a differential read there would pass as a high rejection
COMMON_FLOOR_DB = 60.0


def rejection(table, start=RIPPLE_WINDOW_S[0], stop=RIPPLE_WINDOW_S[1]):
    picked, times = window(table, start, stop, COLUMNS[1:])
    supply = amplitude(picked["v(vdd)"], times, RIPPLE_HZ)
    if abs(supply - RIPPLE_PEAK_V) > RIPPLE_TOLERANCE * RIPPLE_PEAK_V:
        raise MeasureError(f"the vdd pin carries {supply * 1e3:.4g} mV of ripple at {RIPPLE_HZ / 1e6:g} MHz, not "
                           f"{RIPPLE_PEAK_V * 1e3:g} mV within {RIPPLE_TOLERANCE:.0%}")
    differential = amplitude([p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])], times, RIPPLE_HZ)
    common = amplitude([(p + n) / 2 for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])], times, RIPPLE_HZ)
    if common < supply * 10 ** (-COMMON_FLOOR_DB / 20):
        raise MeasureError(f"the IF common mode carries {common * 1e6:.3g} uV at {RIPPLE_HZ / 1e6:g} MHz, more than "
                           f"{COMMON_FLOOR_DB:g} dB under the ripple, so the IF pins do not follow the supply")
    if differential <= 0:
        raise MeasureError(f"no {RIPPLE_HZ / 1e6:g} MHz component in the differential IF, so the ratio is undefined")
    return {
        "psrr_db": 20 * math.log10(supply / differential),
        "cm_db": 20 * math.log10(supply / common),
        "ripple_mv": supply * 1e3,
        "if_uv": differential * 1e6,
    }


def measure(folder):
    return rejection(read_table(folder / DATA, COLUMNS))


if __name__ == "__main__":
    sys.exit(main(measure))
