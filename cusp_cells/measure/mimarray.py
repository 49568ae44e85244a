import sys

from .table import MeasureError, main, merge, read_drawn, read_table, whole, worst_signed

DATA = "mimarray.dat"
DRAWN = "mimarray.drawn"


def ratio_error(first, second, drawn):
    """Error in percent of the ratio of two capacitances against their drawn ratio."""
    for value in (first, second):
        if value <= 0:
            raise MeasureError(f"a capacitance of {value:g} F is not positive")
    return (first / second / drawn - 1) * 100


def coupling(across, half):
    """Capacitance from one group's top plate into another group's plates, in percent of the group."""
    if across < 0:
        raise MeasureError(f"a coupling of {across:g} F is negative")
    return across / half * 100


def columns(cell, count):
    """Data columns of one array of count groups, numbered from 1 in drawn order: cK_CELL into group K's own bottom
    plate, and xKtoJ_CELL from K's top plate into J's plates."""
    return [name for group in range(1, count + 1)
            for name in [f"c{group}_{cell}"] + [f"x{group}to{other}_{cell}" for other in range(1, count + 1)
                                                if other != group]]


def measure_array(values, cell, units):
    """Figures of one array from its capacitances in F, by the column names of columns()."""
    groups = list(units)
    number = {group: index for index, group in enumerate(groups, start=1)}
    own = {group: values[f"c{number[group]}_{cell}"] for group in groups}
    across = {(group, other): values[f"x{number[group]}to{number[other]}_{cell}"] for group in groups
              for other in groups if other != group}

    first = groups[0]
    errors = [ratio_error(own[first], own[group], units[first] / units[group]) for group in groups[1:]]
    shares = [coupling(value, own[group]) for (group, _), value in across.items()]

    figures = {}
    merge(figures, {f"{cell}_c{group}_ff": value * 1e15 for group, value in own.items()})
    merge(figures, {f"{cell}_c{group}_to_{other}_ff": value * 1e15 for (group, other), value in across.items()})
    merge(figures, {f"{cell}_ratio_error_pct": worst_signed(errors), f"{cell}_coupling_ff": max(across.values()) * 1e15,
                    f"{cell}_coupling_pct": max(shares)})
    return figures


def drawn_units(cell, fields):
    if len(fields) < 2:
        raise MeasureError(f"{cell}: {len(fields)} groups drawn, at least two expected")
    return {group: whole(fields, group, cell) for group in fields}


def measure(folder):
    cells = {cell: drawn_units(cell, fields) for cell, fields in read_drawn(folder / DRAWN).items()}
    names = [name for cell, units in cells.items() for name in columns(cell, len(units))]
    table = read_table(folder / DATA, names, min_rows=1, exact=True)
    if len(table[names[0]]) != 1:
        raise MeasureError(f"{len(table[names[0]])} frequencies, one expected")
    values = {name: table[name][0] for name in names}

    figures = {}
    for cell, units in cells.items():
        try:
            merge(figures, measure_array(values, cell, units))
        except MeasureError as error:
            raise MeasureError(f"{cell}: {error}") from None
    figures["ratio_error_pct"] = worst_signed([figures[f"{cell}_ratio_error_pct"] for cell in cells])
    figures["coupling_ff"] = max(figures[f"{cell}_coupling_ff"] for cell in cells)
    figures["coupling_pct"] = max(figures[f"{cell}_coupling_pct"] for cell in cells)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
