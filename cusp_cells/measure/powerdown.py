import sys

from .conditions import LO_HZ
from .offset import window_mean
from .table import MeasureError, main, read_table

DATA = "powerdown.dat"
START_S = 100e-9
PERIODS = 100

# switch: gate, source, drain
SWITCHES = {
    "ms1": ("v(xdut.glp)", "v(xdut.xp)", "v(ifp)"),
    "ms2": ("v(xdut.gln)", "v(xdut.xp)", "v(ifn)"),
    "ms3": ("v(xdut.gln)", "v(xdut.xn)", "v(ifp)"),
    "ms4": ("v(xdut.glp)", "v(xdut.xn)", "v(ifn)"),
}
COLUMNS = ["time", "i(vsup)", "v(ifp)", "v(ifn)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.glp)", "v(xdut.gln)"]


def oxide_voltage(table, start, stop):
    """Largest gate-to-source or gate-to-drain voltage of any quad switch between start and stop."""
    picked = [index for index, moment in enumerate(table["time"]) if start <= moment <= stop]
    if not picked:
        raise MeasureError("no samples in the window")
    largest = 0.0
    for gate, source, drain in SWITCHES.values():
        for index in picked:
            largest = max(largest, abs(table[gate][index] - table[source][index]),
                          abs(table[gate][index] - table[drain][index]))
    return largest


def measure(folder):
    table = read_table(folder / DATA, COLUMNS)
    stop = START_S + PERIODS / LO_HZ
    supply = -window_mean(table["time"], table["i(vsup)"], START_S, stop)
    return {"idd_ua": supply * 1e6, "oxide_v": oxide_voltage(table, START_S, stop)}


if __name__ == "__main__":
    sys.exit(main(measure))
