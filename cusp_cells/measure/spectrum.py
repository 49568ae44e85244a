import cmath
import math

from .table import MeasureError


def window(table, start, stop, columns):
    """Samples of the columns with start <= time < stop, on the uniform grid that linearize writes."""
    time = table["time"]
    picked = [index for index, moment in enumerate(time) if start - 1e-15 <= moment < stop - 1e-15]
    if len(picked) < 16:
        raise MeasureError(f"only {len(picked)} samples between {start:g} s and {stop:g} s")
    if time[0] > start + 1e-15 or time[-1] < stop - 2 * (stop - start) / len(picked):
        raise MeasureError(f"the run covers {time[0]:g} s to {time[-1]:g} s, not the window {start:g} s to {stop:g} s")
    steps = [time[b] - time[a] for a, b in zip(picked, picked[1:])]
    step = (stop - start) / len(picked)
    if max(abs(value - step) for value in steps) > 1e-3 * step:
        raise MeasureError("the samples are not evenly spaced; linearize the run before writing it")
    return {name: [table[name][index] for index in picked] for name in columns}, [time[index] for index in picked]


def amplitude(samples, times, frequency):
    """Peak amplitude of one tone by a single-bin DFT; the window must hold whole periods of it."""
    span = len(samples) * (times[1] - times[0])
    periods = frequency * span
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"the window of {span:g} s holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    total = sum(value * cmath.exp(-2j * math.pi * frequency * moment) for value, moment in zip(samples, times))
    return 2 * abs(total) / len(samples)


def dbm_50(peak):
    """Power in dBm of a differential peak voltage referred to 50 ohm."""
    if peak <= 0:
        raise MeasureError(f"a peak of {peak:g} V has no power")
    return 10 * math.log10(peak * peak / (2 * 50) / 1e-3)


def resample(table, columns, step):
    """The columns on a uniform grid of step from the first sample, by cubic interpolation through the four
    simulated points around each grid point.

    ngspice's linearize interpolates linearly, which reads a 2.45 GHz tone 0.2 % low from points 10 ps apart and
    0.8 % low from points 20 ps apart; the cubic's error there is below 0.01 %.
    """
    time = table["time"]
    if len(time) < 4:
        raise MeasureError(f"only {len(time)} samples, too few to resample")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("the samples' times do not rise; write the transient's own points, not a sorted copy")
    # a last point a rounding short of a grid point still ends the grid there
    count = int((time[-1] - time[0]) / step + 1e-3) + 1
    grid = [time[0] + index * step for index in range(count)]
    found = {"time": grid}
    weights = []
    index = 0
    for moment in grid:
        while index < len(time) - 2 and time[index + 1] <= moment:
            index += 1
        first = min(max(index - 1, 0), len(time) - 4)
        points = time[first:first + 4]
        weights.append((first, [math.prod((moment - points[other]) / (points[own] - points[other])
                                          for other in range(4) if other != own) for own in range(4)]))
    for name in columns:
        values = table[name]
        found[name] = [sum(weight * values[first + own] for own, weight in enumerate(parts))
                       for first, parts in weights]
    return found
