import hdl21 as h

from . import design
from .layouts.devices import gate_bar, mos_unit
from .layouts.diff_pair import diff_pair as pair_layout
from .layouts.draw import Rect, label, layer, place
from .layouts.guard_ring import guard_ring
from .layouts.mim import mim_array as mim_layout
from .layouts.mirror import mirror as mirror_layout
from .layouts.quad import quad as quad_layout
from .params import MimParams, MirrorParams, PairParams, QuadParams, RingParams
from .schematics.primitives import diff_pair as pair_schematic
from .schematics.primitives import mim_array as mim_schematic
from .schematics.primitives import mirror as mirror_schematic
from .schematics.primitives import mos
from .schematics.mixer import gilbert_mixer as gilbert_mixer_schematic
from .schematics.primitives import quad as quad_schematic

DRAWN_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3")
PROBE_DEVICE = dict(device="nmos", finger_w=2.0, length=0.13, fingers=1)


def drawn_bbox(cell):
    layout = cell.layout()
    box = None
    for name in DRAWN_LAYERS:
        part = cell.bbox(layer(layout, name))
        if part.empty():
            continue
        box = part if box is None else box + part
    return Rect.from_box(box)


# schematics

def wrapped_schematic(name, core, instance, supply=None, tied=()):
    """A top module around core, with core's ports by their names and the tied ones joined to supply."""
    module = h.Module(name=name)
    for port in [port for port in core.ports if port not in tied] + ([supply] if supply else []):
        module.add(h.Port(name=port))
    connections = {port: getattr(module, supply if port in tied else port) for port in core.ports}
    module.add(core()(**connections), name=instance)
    return module


def guard_ring_schematic():
    module = h.Module(name="guard_ring")
    for port in ("d", "g", "s", "vss"):
        module.add(h.Port(name=port))
    device = mos(PROBE_DEVICE["device"], PROBE_DEVICE["finger_w"] * PROBE_DEVICE["fingers"],
                 PROBE_DEVICE["length"], PROBE_DEVICE["fingers"])
    module.add(device(d=module.d, g=module.g, s=module.s, b=module.vss), name="m1")
    return module


# layouts

def pair_cell_layout(layout, name, params: PairParams, ring: RingParams):
    return ringed_layout(layout, name, pair_layout(layout, params, name=f"{name}_core"), ring)


def mirror_cell_layout(layout, name, params: MirrorParams, ring: RingParams):
    return ringed_layout(layout, name, mirror_layout(layout, params, name=f"{name}_core"), ring, tied=("b", "s"))


def quad_cell_layout(layout, name, params: QuadParams, ring: RingParams):
    return ringed_layout(layout, name, quad_layout(layout, params, name=f"{name}_core"), ring)


def ringed_layout(layout, name, core, ring: RingParams, tied=("b",)):
    """A core block inside its guard ring, whose inner edge meets the core's bulk rails."""
    top = layout.create_cell(name)
    place(top, core.cell)
    rail = core.ports["b"][1]
    extent = drawn_bbox(core.cell)
    inner = Rect(rail.x0, extent.y0 - design.RING_MARGIN, -rail.x0, extent.y1 + design.RING_MARGIN)
    ring_block = guard_ring(layout, ring, inner, name=f"{name}_ring")
    place(top, ring_block.cell)

    for port, (metal, area) in core.ports.items():
        if port not in tied:
            label(top, port, metal, area)
    for port, (metal, area) in ring_block.ports.items():
        label(top, port, metal, area)
    return top


def guard_ring_layout(layout, ring: RingParams = design.NMOS_RING):
    top = layout.create_cell("guard_ring")
    device = mos_unit(layout, PROBE_DEVICE["device"], PROBE_DEVICE["finger_w"], PROBE_DEVICE["length"],
                      PROBE_DEVICE["fingers"])
    x = -device.activ.cx
    y = -device.activ.cy
    place(top, device.cell, x, y)
    bar = gate_bar(top, device, x, y)
    inner = drawn_bbox(top).grown(design.RING_MARGIN + 0.3)
    ring_block = guard_ring(layout, ring, inner, name="guard_ring_ring")
    place(top, ring_block.cell)

    source, drain = device.strips
    label(top, "s", "Metal1", Rect(x + source.x0, y + source.y0, x + source.x1, y + source.y1))
    label(top, "d", "Metal1", Rect(x + drain.x0, y + drain.y0, x + drain.x1, y + drain.y1))
    label(top, "g", "Metal1", bar)
    for port, (metal, area) in ring_block.ports.items():
        label(top, port, metal, area)
    return top


def mim_cell_layout(layout, name, params: MimParams):
    top = layout.create_cell(name)
    core = mim_layout(layout, params, name=f"{name}_core")
    place(top, core.cell)
    for port, (metal, area) in core.ports.items():
        label(top, port, metal, area)
    return top


NMOS_SUPPLY = design.NMOS_RING.supply
PMOS_SUPPLY = design.PMOS_RING.supply

CELLS = {
    "diff_pair_n": (
        lambda: wrapped_schematic("diff_pair_n", pair_schematic(design.TRANSCONDUCTOR), "pair", NMOS_SUPPLY, ("b",)),
        lambda layout: pair_cell_layout(layout, "diff_pair_n", design.TRANSCONDUCTOR, design.NMOS_RING),
    ),
    "diff_pair_p": (
        lambda: wrapped_schematic("diff_pair_p", pair_schematic(design.BLEEDER), "pair", PMOS_SUPPLY, ("b",)),
        lambda layout: pair_cell_layout(layout, "diff_pair_p", design.BLEEDER, design.PMOS_RING),
    ),
    "current_mirror": (
        lambda: wrapped_schematic("current_mirror", mirror_schematic(design.BIAS_MIRROR), "mirror", PMOS_SUPPLY,
                                  ("s",)),
        lambda layout: mirror_cell_layout(layout, "current_mirror", design.BIAS_MIRROR, design.PMOS_RING),
    ),
    "lo_quad": (
        lambda: wrapped_schematic("lo_quad", quad_schematic(design.LO_QUAD), "quad", NMOS_SUPPLY, ("b",)),
        lambda layout: quad_cell_layout(layout, "lo_quad", design.LO_QUAD, design.NMOS_RING),
    ),
    "guard_ring": (guard_ring_schematic, guard_ring_layout),
    "gilbert_mixer": (gilbert_mixer_schematic, None),
    "mim_array": (
        lambda: wrapped_schematic("mim_array", mim_schematic(design.COUPLING), "array"),
        lambda layout: mim_cell_layout(layout, "mim_array", design.COUPLING),
    ),
}
