import sys

from ..design import COUPLING
from .table import MeasureError, main, read_table

DATA = "mimarray.dat"


def ratio_error(first, second, drawn):
    """Error in percent of the ratio of two capacitances against their drawn ratio."""
    for value in (first, second):
        if value <= 0:
            raise MeasureError(f"a capacitance of {value:g} F is not positive")
    return (first / second / drawn - 1) * 100


def measure(folder, params=COUPLING):
    if len(params.groups) != 2:
        raise MeasureError(f"{len(params.groups)} groups drawn, two expected")
    names = [f"c{group}" for group in params.groups]
    table = read_table(folder / DATA, names, min_rows=1)
    if len(table[names[0]]) != 1:
        raise MeasureError(f"{len(table[names[0]])} frequencies, one expected")
    values = [table[name][0] for name in names]
    first, second = params.groups
    error = ratio_error(*values, params.units(first) / params.units(second))
    figures = {f"{name}_ff": value * 1e15 for name, value in zip(names, values)}
    figures["ratio_error_pct"] = error
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
