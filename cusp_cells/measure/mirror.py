import sys

from ..design import BIAS_MIRROR
from .table import MeasureError, main, read_table

DATA = "mirror.dat"


def ratio_errors(reference, outputs, ratios):
    """Each output's error in percent against its drawn ratio to the reference."""
    if len(outputs) != len(ratios) - 1:
        raise MeasureError(f"{len(outputs)} output currents for {len(ratios) - 1} drawn outputs")
    if reference <= 0:
        raise MeasureError(f"the reference current {reference:g} A is not positive")
    errors = []
    for current, ratio in zip(outputs, ratios[1:]):
        if current <= 0:
            raise MeasureError(f"an output current of {current:g} A is not positive")
        errors.append((current / reference / (ratio / ratios[0]) - 1) * 100)
    return errors


def worst(errors):
    """The error of largest size, with its sign; the first of equal sizes."""
    if not errors:
        raise MeasureError("no output errors to judge")
    return max(errors, key=abs)


def measure(folder, ratios=BIAS_MIRROR.ratios):
    names = ["i(vsref)"] + [f"i(vout{index})" for index in range(1, len(ratios))]
    table = read_table(folder / DATA, names, min_rows=1)
    if len(table["i(vsref)"]) != 1:
        raise MeasureError(f"{len(table['i(vsref)'])} operating points, one expected")
    errors = ratio_errors(table["i(vsref)"][0], [table[name][0] for name in names[1:]], ratios)
    figures = {f"out{index}_error_pct": error for index, error in enumerate(errors, start=1)}
    figures["ratio_error_pct"] = worst(errors)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
