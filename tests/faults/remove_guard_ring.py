# deliberate test bug: removes a guard ring from a built layout, so the guard-ring check must fail.
# Without --ring it removes every *_ring instance placed in the top cell; with --ring NAME it removes every
# instance of the cell NAME wherever it is placed in the hierarchy.
import argparse
import sys
from pathlib import Path

import klayout.db as db


def main(argv):
    parser = argparse.ArgumentParser(prog="python tests/faults/remove_guard_ring.py")
    parser.add_argument("gds")
    parser.add_argument("--ring", help="name of the ring cell to remove")
    args = parser.parse_args(argv)

    path = Path(args.gds)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    if args.ring:
        ring = layout.cell(args.ring)
        if ring is None:
            print(f"{path}: no cell named {args.ring}, nothing removed", file=sys.stderr)
            return 1
        rings = [instance for parent in ring.each_parent_cell()
                 for instance in layout.cell(parent).each_inst() if instance.cell_index == ring.cell_index()]
    else:
        rings = [instance for instance in top.each_inst() if instance.cell.name.endswith("_ring")]
    if not rings:
        print(f"{path}: the top cell {top.name} places no cell named *_ring, nothing removed", file=sys.stderr)
        return 1
    ring_cells = {instance.cell_index for instance in rings}
    for instance in rings:
        instance.delete()

    # ring cells left unplaced are pruned, so that the file keeps a single top cell
    for index in ring_cells:
        if layout.cell(index).parent_cells() == 0:
            layout.prune_cell(index, -1)

    layout.write(str(path))
    print(f"{path}: removed {len(rings)} guard ring instance{'s' if len(rings) != 1 else ''} from {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
