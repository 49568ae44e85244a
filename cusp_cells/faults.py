# removes a guard ring from a built layout, so that the guard-ring check must fail. The [[fault]] of a generated
# sign-off configuration plants it with python -m cusp_cells.faults, and tests/faults/remove_guard_ring.py is the
# project's own name for it.
import argparse
import sys
from pathlib import Path

import klayout.db as db


def remove_guard_ring(path, ring=None):
    """Remove every *_ring instance placed in the top cell, or with ring, every instance of the cell ring.

    Returns a line that says what was removed. Raises ValueError when nothing is removed.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: cannot be read as a layout ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, so the design is not known, nothing removed")
    top = tops[0]

    if ring:
        ring_cell = layout.cell(ring)
        if ring_cell is None:
            raise ValueError(f"{path}: no cell named {ring}, nothing removed")
        rings = [instance for parent in ring_cell.each_parent_cell()
                 for instance in layout.cell(parent).each_inst() if instance.cell_index == ring_cell.cell_index()]
    else:
        rings = [instance for instance in top.each_inst() if instance.cell.name.endswith("_ring")]
    if not rings:
        raise ValueError(f"{path}: the top cell {top.name} places no cell named *_ring, nothing removed")
    ring_cells = {instance.cell_index for instance in rings}
    for instance in rings:
        instance.delete()

    # ring cells left unplaced are pruned, so that the file keeps a single top cell
    for index in ring_cells:
        if layout.cell(index).parent_cells() == 0:
            layout.prune_cell(index, -1)

    layout.write(str(path))
    return f"{path}: removed {len(rings)} guard ring instance{'s' if len(rings) != 1 else ''} from {top.name}"


def main(argv=None, prog="python -m cusp_cells.faults"):
    parser = argparse.ArgumentParser(prog=prog, description="Removes a guard ring from a built layout.")
    parser.add_argument("gds")
    parser.add_argument("--ring", help="name of the ring cell to remove")
    args = parser.parse_args(argv)
    try:
        print(remove_guard_ring(args.gds, args.ring))
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
