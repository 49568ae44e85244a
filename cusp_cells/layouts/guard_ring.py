import klayout.db as db

from ..kit import RULES
from ..params import RingParams
from .draw import Block, Rect, contacts, layer, place, rect

CONTACT_MARGIN = RULES["cont_in_activ"]


def _ring(cell, name, outer, inner):
    shapes = db.Region(outer.box()) - db.Region(inner.box())
    cell.shapes(layer(cell.layout(), name)).insert(shapes)


def guard_ring(layout, params: RingParams, inner: Rect, name=None):
    """Closed tap ring around inner: p+ on VSS, or n+ in NWell on VDD."""
    name = name or f"guard_ring_{params.kind}"
    cell = layout.create_cell(name)
    outer = inner.grown(params.width)

    _ring(cell, "Activ", outer, inner)
    _ring(cell, "Metal1", outer, inner)
    if params.kind == "p":
        grow = RULES["psd_over_activ"]
        _ring(cell, "pSD", outer.grown(grow), inner.grown(-grow))
    else:
        rect(cell, "NWell", outer.grown(RULES["nwell_over_nactiv"]))

    # top and bottom sides run through the corners, the left and right sides stop short of them
    top = Rect(outer.x0, inner.y1, outer.x1, outer.y1)
    bottom = Rect(outer.x0, outer.y0, outer.x1, inner.y0)
    clearance = RULES["cont_space_array"] - CONTACT_MARGIN + 0.01
    left = Rect(outer.x0, inner.y0 + clearance, inner.x0, inner.y1 - clearance)
    right = Rect(inner.x1, inner.y0 + clearance, outer.x1, inner.y1 - clearance)
    pitch = RULES["cont_size"] + RULES["cont_space_array"]
    band = params.contact_rows * pitch - RULES["cont_space_array"] + 2 * CONTACT_MARGIN
    trim = (params.width - band) / 2
    for side in (top, bottom):
        contacts(cell, side.grown(0, -trim), CONTACT_MARGIN)
    for side in (left, right):
        contacts(cell, side.grown(-trim, 0), CONTACT_MARGIN)

    port = Rect(outer.x0, inner.cy - params.width / 2, inner.x0, inner.cy + params.width / 2)
    return Block(cell, {params.supply: ("Metal1", port)})


def ringed(layout, name, core, ring: RingParams, margin, extent):
    """core placed in a guard ring whose inner edge meets its bulk rails, margin above and below extent.

    Returns the core's ports, the ring's supply port, and the ring's inner and outer edges as "inner" and "outer".
    """
    top = layout.create_cell(name)
    place(top, core.cell)
    rail = core.ports["b"][1]
    inner = Rect(rail.x0, extent.y0 - margin, -rail.x0, extent.y1 + margin)
    ring_block = guard_ring(layout, ring, inner, name=f"{name}_ring")
    place(top, ring_block.cell)
    ports = dict(core.ports)
    ports.update(ring_block.ports)
    ports["inner"] = (None, inner)
    ports["outer"] = (None, inner.grown(ring.width))
    return Block(top, ports)
