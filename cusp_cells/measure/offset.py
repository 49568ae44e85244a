import sys

from .conditions import LO_HZ, OFFSET_PERIODS, OFFSET_START_S
from .table import MeasureError, main, read_table

DATA = "offset.dat"
TIME = "time"


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop], by the trapezoid rule."""
    if stop <= start:
        raise MeasureError("the averaging window is empty")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError("time does not rise")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run covers {time[0]:g} s to {time[-1]:g} s, not the window {start:g} s to {stop:g} s")

    def at(moment):
        for index in range(len(time) - 1):
            if time[index] <= moment <= time[index + 1]:
                fraction = (moment - time[index]) / (time[index + 1] - time[index])
                return values[index] + fraction * (values[index + 1] - values[index])
        raise MeasureError(f"no sample around {moment:g} s")

    points = [(start, at(start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, at(stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def differential_offset(table, start=OFFSET_START_S, periods=OFFSET_PERIODS, frequency=LO_HZ):
    """Mean of v(ifp) - v(ifn) over whole LO periods from start, in volts."""
    difference = [p - n for p, n in zip(table["v(ifp)"], table["v(ifn)"])]
    return window_mean(table[TIME], difference, start, start + periods / frequency)


def measure(folder):
    table = read_table(folder / DATA, [TIME, "v(ifp)", "v(ifn)"])
    return {"vos_mv": differential_offset(table) * 1e3}


if __name__ == "__main__":
    sys.exit(main(measure))
