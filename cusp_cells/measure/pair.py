import sys

from .table import MeasureError, main, read_table

DATA = "pair.dat"
SWEEP = "v-sweep"


def input_offset(vin, current_p, current_n):
    """The differential input in volts at which both drain currents are equal, by linear interpolation."""
    difference = [p - n for p, n in zip(current_p, current_n)]
    steps = [b - a for a, b in zip(vin, vin[1:])]
    if any(step <= 0 for step in steps):
        raise MeasureError("the sweep is not rising")
    if any(b <= a for a, b in zip(difference, difference[1:])):
        raise MeasureError("the current difference does not rise with the input, so the balance point is ambiguous")
    if difference[0] > 0 or difference[-1] < 0:
        raise MeasureError(f"no balance point between {vin[0] * 1e3:g} mV and {vin[-1] * 1e3:g} mV")
    for index in range(len(difference) - 1):
        low, high = difference[index], difference[index + 1]
        if low <= 0 <= high:
            return vin[index] + (vin[index + 1] - vin[index]) * (-low) / (high - low)
    raise MeasureError("no balance point found")


def measure(folder):
    table = read_table(folder / DATA, [SWEEP, "i(vdp)", "i(vdn)"])
    offset = input_offset(table[SWEEP], table["i(vdp)"], table["i(vdn)"])
    return {"vos_uv": offset * 1e6}


if __name__ == "__main__":
    sys.exit(main(measure))
