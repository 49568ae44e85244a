import argparse
import sys
from pathlib import Path

from .cells import CELLS, BuildError, replacing  # noqa: F401  replacing is part of the build's interface
from .kit import KitError, kit_dir
from .params import SizeError


def cell(name):
    if name not in CELLS:
        raise BuildError(f"unknown cell {name}; the known cells are {', '.join(CELLS)}")
    return CELLS[name]


def write_spice(name, folder):
    return cell(name).write_spice(Path(folder) / f"{name}.spice")


def write_gds(name, folder):
    return cell(name).write_gds(Path(folder) / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cusp_cells.build")
    parser.add_argument("view", choices=("spice", "gds"))
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--out", required=True)
    args = parser.parse_intermixed_args(argv)

    # every name and the kit are checked before the first file is written
    names = args.cells or [name for name in CELLS if args.view == "spice" or CELLS[name].layout]
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the known cells are {', '.join(CELLS)}")
    if args.view == "gds":
        undrawn = [name for name in names if CELLS[name].layout is None]
        if undrawn:
            parser.error(f"{', '.join(undrawn)} has no layout generator yet, so its GDS cannot be written")
    try:
        kit_dir()
    except KitError as error:
        parser.exit(1, f"{parser.prog}: cannot build the {args.view} views: {error}\n")

    writer = write_spice if args.view == "spice" else write_gds
    for name in names:
        try:
            print(writer(name, args.out))
        except (BuildError, KitError, SizeError) as error:
            parser.exit(1, f"{parser.prog}: {name}: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
