# deliberate test bug: removes the guard ring from a built layout, so the guard-ring check must fail.
import sys
from pathlib import Path

import klayout.db as db


def main(argv):
    if len(argv) != 1:
        print("usage: python tests/faults/remove_guard_ring.py FILE.gds", file=sys.stderr)
        return 2
    path = Path(argv[0])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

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
