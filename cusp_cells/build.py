import argparse
import sys
from pathlib import Path

from .benches import BenchError, write_benches
from .cells import CELLS, BuildError, output_folder, replacing  # noqa: F401  replacing is part of the build's interface
from .kit import KitError, pcell_paths
from .library import LibraryError, read_library, write_library
from .params import SizeError

VIEWS = ("spice", "gds", "benches", "library")


def cell(name):
    if name not in CELLS:
        raise BuildError(f"unknown cell {name}; the known cells are {', '.join(CELLS)}")
    return CELLS[name]


def write_spice(name, folder):
    return cell(name).write_spice(Path(folder) / f"{name}.spice")


def write_gds(name, folder):
    return cell(name).write_gds(Path(folder) / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cusp_cells.build",
        description="Writes the views of the project's cells, or of the cells that a TOML file describes. The view "
                    "library writes every view of one file's cells, their balance benches and a sign-off "
                    "configuration with its own limits.")
    parser.add_argument("view", choices=VIEWS)
    parser.add_argument("cells", nargs="*", help="project cells and TOML files of one's own cells (default: every "
                                                 "project cell)")
    parser.add_argument("--out", required=True)
    args = parser.parse_intermixed_args(argv)

    # every name, every file, the output folder and the kit are checked before the first file is written
    files = [name for name in args.cells if name.endswith(".toml")]
    names = [name for name in args.cells if not name.endswith(".toml")]
    libraries = []
    for path in files:
        try:
            libraries.append(read_library(path))
        except LibraryError as error:
            parser.exit(1, f"{parser.prog}: {error}\n")
    if args.view == "library" and (len(libraries) != 1 or names):
        parser.error("the library view takes one TOML file of cells and nothing else")

    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the known cells are {', '.join(CELLS)}")
    if not args.cells:
        names = [name for name in CELLS if args.view != "gds" or CELLS[name].layout]
    chosen = [CELLS[name] for name in names] + [cell for library in libraries for cell in library.cells]
    if args.view == "gds":
        undrawn = [cell.name for cell in chosen if cell.layout is None]
        if undrawn:
            parser.error(f"{', '.join(undrawn)} has no layout generator yet, so its GDS cannot be written")
    if not args.out:
        parser.exit(1, f"{parser.prog}: --out is empty; it must name the folder to write into\n")
    try:
        output_folder(args.out)
    except BuildError as error:
        parser.exit(1, f"{parser.prog}: {error}\n")
    try:
        pcell_paths()
    except KitError as error:
        parser.exit(1, f"{parser.prog}: cannot build the {args.view} views: {error}\n")

    if args.view == "library":
        print(f"building every view of {libraries[0].source} into {args.out}")
        try:
            write_library(libraries[0], args.out)
        except (BuildError, KitError, SizeError, LibraryError) as error:
            parser.exit(1, f"{parser.prog}: {error}\n")
        return 0
    if args.view == "benches":
        currents = {name: value for library in libraries for name, value in library.currents.items()}
        try:
            for path in write_benches(chosen, args.out, currents).values():
                print(path)
        except BenchError as error:
            parser.exit(1, f"{parser.prog}: {error}\n")
        return 0

    for chosen_cell in chosen:
        try:
            writer = chosen_cell.write_spice if args.view == "spice" else chosen_cell.write_gds
            print(writer(Path(args.out) / f"{chosen_cell.name}.{args.view}"))
        except (BuildError, KitError, SizeError) as error:
            parser.exit(1, f"{parser.prog}: {chosen_cell.name}: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
