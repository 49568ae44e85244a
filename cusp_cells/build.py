import argparse
import sys
from pathlib import Path

import hdl21 as h
import ihp_hdl21

from .cells import CELLS
from .layouts.draw import new_layout


def write_spice(name, folder):
    module = CELLS[name][0]()
    ihp_hdl21.compile(module)
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        h.netlist(module, handle, fmt="spice")
    return path


def write_gds(name, folder):
    layout = new_layout()
    top = CELLS[name][1](layout)
    if top.name != name:
        raise RuntimeError(f"layout generator for {name} drew a top cell named {top.name}")
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cusp_cells.build")
    parser.add_argument("view", choices=("spice", "gds"))
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    names = args.cells or [name for name in CELLS if args.view == "spice" or CELLS[name][1]]
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")
    writer = write_spice if args.view == "spice" else write_gds
    for name in names:
        print(writer(name, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
