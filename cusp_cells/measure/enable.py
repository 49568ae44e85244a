import sys

from .conditions import IF_HZ
from .powerdown import COLUMNS as POWERDOWN_COLUMNS
from .powerdown import oxide_stress
from .spectrum import amplitude, window
from .table import MeasureError, main, read_table

DATA = "enable.dat"
REFERENCE = "enable_reference.dat"
COLUMNS = ["time", "v(ifp)", "v(ifn)", "v(en)"]
RUN_COLUMNS = COLUMNS + [name for name in POWERDOWN_COLUMNS if name.startswith("v(xdut.") or name == "v(vss)"]
PERIOD_S = 100e-9
# the last period starts 210 ns after en, past the 200 ns limit, so that a slower start cannot read as settled
STOP_S = 320e-9
REFERENCE_WINDOW_S = (50e-9, 150e-9)
TOLERANCE = 0.01


def en_crossing(time, en):
    """First instant at which EN crosses half of its final level, by interpolation."""
    half = en[-1] / 2
    if en[0] >= half or en[-1] <= 0:
        raise MeasureError("EN does not rise from low to high in the run")
    for index in range(len(time) - 1):
        if en[index] < half <= en[index + 1]:
            fraction = (half - en[index]) / (en[index + 1] - en[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise MeasureError("EN never crosses half of its final level")


def settle_time(time, differential, common, start, period=PERIOD_S, tolerance=TOLERANCE):
    """Last instant after start at which either waveform differs from itself in the last period by more than
    tolerance of its final size (peak for the differential, mean for the common mode), in seconds after start."""
    step = time[1] - time[0]
    per_period = int(round(period / step))
    last = len(time) - per_period
    if last <= 0 or abs(time[-1] - time[last] - (per_period - 1) * step) > 1e-3 * step:
        raise MeasureError("the run does not hold one whole last period on an even grid")
    final_peak = max(abs(value) for value in differential[last:])
    final_common = sum(common[last:]) / per_period
    if final_peak <= 0 or final_common <= 0:
        raise MeasureError("the IF is dead in the last period")
    settled = start
    for index, moment in enumerate(time[:last]):
        if moment < start:
            continue
        twin = last + (index - last) % per_period
        if (abs(differential[index] - differential[twin]) > tolerance * final_peak
                or abs(common[index] - common[twin]) > tolerance * final_common):
            settled = time[index + 1]
    if settled >= time[last]:
        raise MeasureError(f"the IF still moves at {time[last] * 1e9:.4g} ns, where the last period begins, so the run "
                           "is too short to tell when it settles")
    return settled - start, final_peak, final_common


def final_state(table, start, stop):
    picked, times = window(table, start, stop, COLUMNS[1:])
    differential = [p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])]
    common = sum((p + n) / 2 for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])) / len(times)
    return amplitude(differential, times, IF_HZ), common


def measure(folder):
    run = read_table(folder / DATA, RUN_COLUMNS)
    reference = read_table(folder / REFERENCE, COLUMNS)
    time = run["time"]
    if time[-1] < STOP_S - 1e-12:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {STOP_S:g} s")
    start = en_crossing(time, run["v(en)"])
    differential = [p - n for p, n in zip(run["v(ifp)"], run["v(ifn)"])]
    common = [(p + n) / 2 for p, n in zip(run["v(ifp)"], run["v(ifn)"])]
    settle, _, _ = settle_time(time, differential, common, start)

    # a mixer that never wakes repeats itself too, so its final state must be the enabled one
    amplitude_end, common_end = final_state(run, STOP_S - PERIOD_S, STOP_S)
    amplitude_on, common_on = final_state(reference, *REFERENCE_WINDOW_S)
    if abs(amplitude_end / amplitude_on - 1) > TOLERANCE or abs(common_end / common_on - 1) > TOLERANCE:
        raise MeasureError(f"after enable the IF reads {amplitude_end * 1e3:.3g} mV at {common_end:.4g} V, but "
                           f"{amplitude_on * 1e3:.3g} mV at {common_on:.4g} V when enabled from the start")

    # the whole run, because the gates move fastest in the nanoseconds after en rises
    stress = oxide_stress(run, time[0], time[-1])
    return {"settle_ns": settle * 1e9, "if_mv": amplitude_end * 1e3, "if_cm_v": common_end, "oxide_v": stress.volts}


if __name__ == "__main__":
    sys.exit(main(measure))
