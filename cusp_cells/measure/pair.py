import sys

from .table import MeasureError, main, merge, read_drawn, read_table, worst_signed

DATA = "pair.dat"
DRAWN = "pair.drawn"
SWEEP = "v-sweep"

# the sign of d(Ip - In)/d(vgp - vgn) of each device type
SENSE = {"nmos": 1, "pmos": -1}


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
    return worst_signed(offsets)


def measure(folder):
    cells = read_drawn(folder / DRAWN)
    columns = [SWEEP] + [f"i(vd{side}_{cell})" for cell in cells for side in "pn"]
    table = read_table(folder / DATA, columns, exact=True)
    figures = {}
    for cell, fields in cells.items():
        device = fields.get("device")
        if device not in SENSE:
            raise MeasureError(f"{cell}: device {device} is neither nmos nor pmos")
        try:
            offset = input_offset(table[SWEEP], table[f"i(vdp_{cell})"], table[f"i(vdn_{cell})"], SENSE[device])
        except MeasureError as error:
            raise MeasureError(f"{cell}: {error}") from None
        merge(figures, {f"{cell}_vos_uv": offset * 1e6})
    figures["vos_uv"] = worst(list(figures.values()))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
