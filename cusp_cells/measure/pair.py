import sys

from .table import MeasureError, main, read_table

DATA = "pair.dat"
SWEEP = "v-sweep"

# pair name, its drain-current columns, and the sign of d(Ip - In)/d(vgp - vgn)
PAIRS = (
    ("n", "i(vdp_n)", "i(vdn_n)", 1),
    ("p", "i(vdp_p)", "i(vdn_p)", -1),
)


def input_offset(vin, current_p, current_n, sense=1):
    """The differential input vgp - vgn in volts at which both drain currents are equal, by linear interpolation.

    sense is +1 where side p's current rises with the input (NMOS) and -1 where it falls (PMOS). A difference that
    moves the other way, or not steadily, is refused.
    """
    if sense not in (1, -1):
        raise MeasureError(f"sense {sense!r} is neither 1 nor -1")
    difference = [sense * (p - n) for p, n in zip(current_p, current_n)]
    steps = [b - a for a, b in zip(vin, vin[1:])]
    if any(step <= 0 for step in steps):
        raise MeasureError("the sweep is not rising")
    if any(b <= a for a, b in zip(difference, difference[1:])):
        way = "rise" if sense == 1 else "fall"
        raise MeasureError(f"the current difference does not {way} with the input, so the balance point is ambiguous")
    if difference[0] > 0 or difference[-1] < 0:
        raise MeasureError(f"no balance point between {vin[0] * 1e3:g} mV and {vin[-1] * 1e3:g} mV")
    for index in range(len(difference) - 1):
        low, high = difference[index], difference[index + 1]
        if low <= 0 <= high:
            return vin[index] + (vin[index + 1] - vin[index]) * (-low) / (high - low)
    raise MeasureError("no balance point found")


def worst(offsets):
    """The offset of largest size, with its sign; the first of equal sizes."""
    if not offsets:
        raise MeasureError("no pair offsets to judge")
    return max(offsets, key=abs)


def measure(folder):
    columns = [SWEEP] + [name for _, *currents, _ in PAIRS for name in currents]
    table = read_table(folder / DATA, columns)
    figures = {}
    for pair, column_p, column_n, sense in PAIRS:
        try:
            offset = input_offset(table[SWEEP], table[column_p], table[column_n], sense)
        except MeasureError as error:
            raise MeasureError(f"{pair} pair: {error}") from None
        figures[f"vos_{pair}_uv"] = offset * 1e6
    figures["vos_uv"] = worst(list(figures.values()))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
