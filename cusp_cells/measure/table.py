import math
import os
import sys
from pathlib import Path


class MeasureError(RuntimeError):
    pass


def read_table(path, columns, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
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
