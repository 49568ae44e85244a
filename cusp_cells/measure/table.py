import math
import os
import re
import sys
from pathlib import Path


class MeasureError(RuntimeError):
    pass


def read_table(path, columns, min_rows=2, exact=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name.

    With exact, every column after the scale must be one asked for, so that a cell left out of a bench's drawn
    file cannot go unjudged.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header {' '.join(names)}")
    extra = [name for name in names[1:] if name not in columns]
    if exact and extra:
        raise MeasureError(f"{path}: column {', '.join(extra)} belongs to no drawn cell")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return {name: [row[names.index(name)] for row in rows] for name in columns}


def run_folder(argv):
    """The run folder: the first argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def main(measure, argv=None):
    """Print a measurement's figures, or an error line and exit 1."""
    argv = sys.argv if argv is None else argv
    try:
        report(measure(run_folder(argv)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


DRAWN_NAME = re.compile(r"[a-z][a-z0-9_]*")


def read_drawn(path):
    """What a bench drew of each cell, one line each: the cell's name, then KEY=VALUE words, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    cells = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        name, pairs = words[0], words[1:]
        if not DRAWN_NAME.fullmatch(name):
            raise MeasureError(f"{path}:{number}: {name!r} is not a cell name")
        if name in cells:
            raise MeasureError(f"{path}:{number}: {name} is drawn twice")
        fields = {}
        for word in pairs:
            key, equals, value = word.partition("=")
            if not equals or not DRAWN_NAME.fullmatch(key) or not value:
                raise MeasureError(f"{path}:{number}: {word!r} is not KEY=VALUE")
            if key in fields:
                raise MeasureError(f"{path}:{number}: {key} is given twice")
            fields[key] = value
        cells[name] = fields
    if not cells:
        raise MeasureError(f"{path}: no cell")
    return cells


def whole(fields, key, where):
    """A positive whole number from a drawn line."""
    value = fields.get(key)
    if value is None or not re.fullmatch(r"[0-9]+", value) or int(value) <= 0:
        raise MeasureError(f"{where}: {key}={value} is not a positive whole number")
    return int(value)


def worst_signed(values):
    """The value of largest size, with its sign; the first of equal sizes."""
    if not values:
        raise MeasureError("no values to judge")
    return max(values, key=abs)


def merge(figures, more):
    """Add figures, refusing a name that is already taken."""
    for name, value in more.items():
        if name in figures:
            raise MeasureError(f"two figures are named {name}; rename a cell or a group")
        figures[name] = value
    return figures
