import math
import sys

from .conditions import IF_HZ, RF_HZ
from .spectrum import amplitude, window
from .table import MeasureError, main, read_table

DATA = "conversion.dat"
COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "i(vsup)"]
START_S = 50e-9
STOP_S = 150e-9


def conversion(table, start=START_S, stop=STOP_S):
    picked, times = window(table, start, stop, COLUMNS[1:])
    output = [p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])]
    drive = [p - n for p, n in zip(picked["v(rfp)"], picked["v(rfn)"])]
    output_peak = amplitude(output, times, IF_HZ)
    input_peak = amplitude(drive, times, RF_HZ)
    if input_peak <= 0 or output_peak <= 0:
        raise MeasureError("no tone at the RF pins or at the IF pins")
    supply = -sum(picked["i(vsup)"]) / len(times)
    if supply <= 0:
        raise MeasureError(f"the supply delivers {supply:g} A, not a positive current")
    return {
        "gain_db": 20 * math.log10(output_peak / input_peak),
        "idd_ma": supply * 1e3,
        "if_mv": output_peak * 1e3,
        "rf_mv": input_peak * 1e3,
    }


def measure(folder):
    return conversion(read_table(folder / DATA, COLUMNS))


if __name__ == "__main__":
    sys.exit(main(measure))
