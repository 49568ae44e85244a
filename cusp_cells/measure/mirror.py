import sys

from .table import MeasureError, main, merge, read_drawn, read_table, whole, worst_signed

DATA = "mirror.dat"
DRAWN = "mirror.drawn"
DEVICES = ("nmos", "pmos")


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
    return worst_signed(errors)


def drawn_ratios(cell, fields):
    """The drawn ratios of ref, out1, out2 ... in that order."""
    if fields.get("device") not in DEVICES:
        raise MeasureError(f"{cell}: device {fields.get('device')} is neither nmos nor pmos")
    groups = [key for key in fields if key != "device"]
    expected = ["ref"] + [f"out{index}" for index in range(1, len(groups))]
    if len(groups) < 2 or groups != expected:
        raise MeasureError(f"{cell}: drawn groups {' '.join(groups) or 'none'}, not ref, out1, out2 ...")
    return groups, [whole(fields, group, cell) for group in groups]


def measure(folder):
    cells = read_drawn(folder / DRAWN)
    drawn = {cell: drawn_ratios(cell, fields) for cell, fields in cells.items()}
    columns = [column for cell, (groups, _) in drawn.items()
               for column in [f"i(vsref_{cell})"] + [f"i(v{group}_{cell})" for group in groups[1:]]]
    table = read_table(folder / DATA, columns, min_rows=1, exact=True)
    if len(table[columns[0]]) != 1:
        raise MeasureError(f"{len(table[columns[0]])} operating points, one expected")

    figures = {}
    worsts = []
    for cell, (groups, ratios) in drawn.items():
        outputs = [table[f"i(v{group}_{cell})"][0] for group in groups[1:]]
        try:
            errors = ratio_errors(table[f"i(vsref_{cell})"][0], outputs, ratios)
        except MeasureError as error:
            raise MeasureError(f"{cell}: {error}") from None
        merge(figures, {f"{cell}_{group}_error_pct": error for group, error in zip(groups[1:], errors)})
        merge(figures, {f"{cell}_ratio_error_pct": worst(errors)})
        worsts.append(figures[f"{cell}_ratio_error_pct"])
    figures["ratio_error_pct"] = worst(worsts)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
