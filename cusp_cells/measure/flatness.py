import math
import sys

from .conditions import FLATNESS_DBM, FLATNESS_HZ, FLATNESS_WINDOW_S, LO_HZ
from .spectrum import amplitude, dbm_50, window
from .table import MeasureError, main, read_table

DATA = "flatness.dat"
COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]
# Each tone's power at the RF pins must lie within this of the deck's level, so that a missing or misplaced tone
# fails. The RF pins of revision B, with its larger coupling arrays and 2.5 kohm gate resistors, read 0.5 dB to
# 0.6 dB under the source's level, so the tolerance is not tighter.
LEVEL_TOLERANCE_DB = 1.5


def gains(table, start=FLATNESS_WINDOW_S[0], stop=FLATNESS_WINDOW_S[1]):
    """Gain in dB of each RF tone to its IF, by IF frequency in MHz, from one window."""
    picked, times = window(table, start, stop, COLUMNS[1:])
    output = [p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])]
    drive = [p - n for p, n in zip(picked["v(rfp)"], picked["v(rfn)"])]
    found = {}
    for tone in FLATNESS_HZ:
        intermediate = tone - LO_HZ
        input_peak = amplitude(drive, times, tone)
        level = dbm_50(input_peak)
        if abs(level - FLATNESS_DBM) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"the tone at {tone / 1e9:g} GHz has {level:.3g} dBm at the RF pins, not "
                               f"{FLATNESS_DBM:g} dBm within {LEVEL_TOLERANCE_DB:g} dB")
        output_peak = amplitude(output, times, intermediate)
        if output_peak <= 0:
            raise MeasureError(f"no tone at {intermediate / 1e6:g} MHz at the IF pins")
        found[round(intermediate / 1e6)] = 20 * math.log10(output_peak / input_peak)
    return found


def tilt(found):
    """Largest less smallest gain."""
    if len(found) < 2:
        raise MeasureError("fewer than two gains to compare")
    return max(found.values()) - min(found.values())


def measure(folder):
    found = gains(read_table(folder / DATA, COLUMNS))
    figures = {f"gain{megahertz}_db": value for megahertz, value in found.items()}
    figures["tilt_db"] = tilt(found)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
