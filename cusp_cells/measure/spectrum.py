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
