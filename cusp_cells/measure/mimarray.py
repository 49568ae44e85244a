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


def coupling(across, half):
    """Capacitance from one half's top plate into the other half's plates, in percent of the half."""
    if across < 0:
        raise MeasureError(f"a coupling of {across:g} F is negative")
    return across / half * 100


def measure(folder, params=COUPLING):
    if len(params.groups) != 2:
        raise MeasureError(f"{len(params.groups)} groups drawn, two expected")
    first, second = params.groups
    halves = [f"c{first}", f"c{second}"]
    across = [f"c{first}{second}", f"c{second}{first}"]
    table = read_table(folder / DATA, halves + across, min_rows=1)
    if len(table[halves[0]]) != 1:
        raise MeasureError(f"{len(table[halves[0]])} frequencies, one expected")
    values = {name: table[name][0] for name in halves + across}

    error = ratio_error(values[halves[0]], values[halves[1]], params.units(first) / params.units(second))
    shares = [coupling(values[name], values[half]) for name, half in zip(across, halves)]
    figures = {f"{name}_ff": values[name] * 1e15 for name in halves + across}
    figures["ratio_error_pct"] = error
    figures["coupling_ff"] = max(values[name] for name in across) * 1e15
    figures["coupling_pct"] = max(shares)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
