import klayout.db as db

from cusp_cells.kit import RULES
from cusp_cells.layouts.devices import mos_unit
from cusp_cells.layouts.draw import Rect, label, layer, new_layout, place, rect, via
from cusp_cells.layouts.guard_ring import guard_ring
from cusp_cells.params import RingParams

FINGER_W = 1.0
LENGTH = 0.13
HALF_HOLE = 1.5
BARE_X = 8.0


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = new_layout()
        self.top = self.layout.create_cell(name)

    def device(self, kind, x=0.0, y=0.0):
        """One-finger MOS whose Activ is centred on (x, y)."""
        unit = mos_unit(self.layout, kind, FINGER_W, LENGTH, 1)
        place(self.top, unit.cell, x - unit.activ.cx, y - unit.activ.cy)

    def ring(self, kind, x=0.0, y=0.0):
        params = RingParams(kind)
        inner = Rect(x - HALF_HOLE, y - HALF_HOLE, x + HALF_HOLE, y + HALF_HOLE)
        block = guard_ring(self.layout, params, inner, name=f"{self.name}_{kind}_ring")
        place(self.top, block.cell)
        block.inner = inner
        block.outer = inner.grown(params.width)
        block.supply = params.supply
        return block

    def tie(self, block):
        metal, area = block.ports[block.supply]
        label(self.top, block.supply, metal, area)

    def cut(self, cell, names, area):
        for name in names:
            shapes = cell.shapes(layer(self.layout, name))
            if name == "Cont":
                kept = db.Region(shapes).not_interacting(db.Region(area.box()))
            else:
                kept = db.Region(shapes) - db.Region(area.box())
            shapes.clear()
            shapes.insert(kept)

    def write(self, folder):
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def _ringed(name, device, kind):
    case = Case(name)
    case.device(device)
    block = case.ring(kind)
    return case, block


def tied_ring(folder, device="nmos", kind="p"):
    case, block = _ringed(f"{device}_in_{kind}_ring", device, kind)
    case.tie(block)
    return case.write(folder)


def ring_with_gap(folder, gap):
    """p ring whose right side is cut through Activ, Metal1 and Cont by a slit gap um high."""
    case, block = _ringed("ring_gap", "nmos", "p")
    slit = Rect(block.inner.x1 - 0.01, 0.0, block.outer.x1 + 0.01, gap)
    case.cut(block.cell, ("Activ", "Metal1", "Cont"), slit)
    case.tie(block)
    return case.write(folder)


def ring_metal_open(folder):
    case, block = _ringed("ring_metal_open", "nmos", "p")
    slit = Rect(block.inner.x1 - 0.01, 0.0, block.outer.x1 + 0.01, 0.2)
    case.cut(block.cell, ("Metal1", "Cont"), slit)
    case.tie(block)
    return case.write(folder)


def ring_without_contacts(folder):
    case, block = _ringed("ring_without_contacts", "nmos", "p")
    block.cell.shapes(layer(case.layout, "Cont")).clear()
    case.tie(block)
    return case.write(folder)


def p_ring_around_pmos(folder):
    case, block = _ringed("p_ring_around_pmos", "pmos", "p")
    case.tie(block)
    return case.write(folder)


def n_ring_around_nmos(folder):
    """n ring whose NWell follows the ring only, so the NMOS gate stays outside NWell."""
    case, block = _ringed("n_ring_around_nmos", "nmos", "n")
    nwell = block.cell.shapes(layer(case.layout, "NWell"))
    overlap = RULES["nwell_over_nactiv"]
    nwell.clear()
    nwell.insert(db.Region(block.outer.grown(overlap).box()) - db.Region(block.inner.grown(-overlap).box()))
    case.tie(block)
    return case.write(folder)


def ring_without_label(folder):
    case, _ = _ringed("ring_without_label", "nmos", "p")
    return case.write(folder)


def label_beside_ring(folder, spacing):
    """vss label on its own Metal1 pad, spacing um left of the ring's Metal1."""
    case, block = _ringed("label_beside_ring", "nmos", "p")
    edge = block.outer.x0 - spacing
    pad = Rect(edge - 0.5, -0.25, edge, 0.25)
    rect(case.top, "Metal1", pad)
    label(case.top, "vss", "Metal1", pad)
    return case.write(folder)


def label_on_metal3(folder, via2=True):
    """vss label on Metal3, taken up from the ring's Metal1 port through Via1 and, if via2, Via2."""
    case, block = _ringed("label_on_metal3", "nmos", "p")
    _, area = block.ports["vss"]
    via(case.top, area, 1)
    if via2:
        via(case.top, area, 2)
    else:
        rect(case.top, "Metal3", area)
    label(case.top, "vss", "Metal3", area)
    return case.write(folder)


def label_on_metal5(folder, via4=True):
    """vss label on Metal5, taken up from the ring's Metal1 port through Via1 to Via3 and, if via4, Via4."""
    case, block = _ringed("label_on_metal5", "nmos", "p")
    _, area = block.ports["vss"]
    for lower in (1, 2, 3):
        via(case.top, area, lower)
    if via4:
        via(case.top, area, 4)
    else:
        rect(case.top, "Metal5", area)
    label(case.top, "vss", "Metal5", area)
    return case.write(folder)


def bare_device(folder):
    case = Case("bare_device")
    case.device("nmos")
    return case.write(folder)


def one_of_two_ringed(folder, ringed_first):
    case = Case(f"one_of_two_ringed_{'ringed' if ringed_first else 'bare'}_first")
    if not ringed_first:
        case.device("nmos", x=BARE_X)
    case.device("nmos")
    case.tie(case.ring("p"))
    if ringed_first:
        case.device("nmos", x=BARE_X)
    return case.write(folder)


def ring_only(folder):
    case = Case("ring_only")
    case.tie(case.ring("p"))
    return case.write(folder)


def two_top_cells(folder):
    case = Case("first")
    case.device("nmos")
    case.tie(case.ring("p"))
    case.layout.create_cell("second")
    path = folder / "two_top_cells.gds"
    case.layout.write(str(path))
    return path


def no_top_cell(folder):
    path = folder / "no_top_cell.gds"
    new_layout().write(str(path))
    return path


def garbage(folder):
    path = folder / "garbage.gds"
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4096)))
    return path
