# deliberate test bug: removes a guard ring from a built layout, so the guard-ring check must fail.
# Without --ring it removes every *_ring instance placed in the top cell; with --ring NAME it removes every
# instance of the cell NAME wherever it is placed in the hierarchy. The tool itself is cusp_cells.faults, which a
# generated sign-off configuration calls too.
import sys

from cusp_cells.faults import main

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], prog="python tests/faults/remove_guard_ring.py"))
