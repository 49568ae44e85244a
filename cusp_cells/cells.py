from dataclasses import dataclass

import hdl21 as h

from . import design
from .layouts.devices import STRIP_WIDTH, gate_bar, mos_unit
from .layouts.diff_pair import diff_pair as pair_layout
from .layouts.draw import Rect, drawn_bbox, label, new_layout, place, rect, snap
from .layouts.guard_ring import guard_ring, ringed
from .layouts.mim import mim_array as mim_layout
from .layouts.mixer import gilbert_mixer as gilbert_mixer_layout
from .layouts.mirror import mirror as mirror_layout
from .layouts.quad import quad as quad_layout
from .layouts.rows import strip_to_track
from .params import (MimParams, MirrorParams, PairParams, QuadParams, RingParams, SizeError, check_device,
                     check_finger, check_length)
from .schematics.primitives import diff_pair as pair_schematic
from .schematics.primitives import mim_array as mim_schematic
from .schematics.primitives import mirror as mirror_schematic
from .schematics.primitives import mos
from .schematics.mixer import gilbert_mixer as gilbert_mixer_schematic
from .schematics.primitives import quad as quad_schematic


@dataclass(frozen=True)
class ProbeParams:
    """The MOS device of a guard-ring test cell, which sits in the ring of its type."""

    device: str = "nmos"
    finger_w: float = 2.0
    length: float = 0.13
    fingers: int = 1

    def __post_init__(self):
        check_device(self.device)
        check_finger(self.finger_w)
        check_length(self.length)
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise SizeError(f"fingers must be a positive whole number, not {self.fingers!r}")

    @property
    def width(self):
        return round(self.finger_w * self.fingers, 4)

    @property
    def ring(self):
        return design.NMOS_RING if self.device == "nmos" else design.PMOS_RING


PROBE_DEVICE = ProbeParams()


# schematics

def wrapped_schematic(name, core, instance, supply=None, tied=()):
    """A top module around core, with core's ports by their names and the tied ones joined to supply."""
    module = h.Module(name=name)
    for port in [port for port in core.ports if port not in tied] + ([supply] if supply else []):
        module.add(h.Port(name=port))
    connections = {port: getattr(module, supply if port in tied else port) for port in core.ports}
    module.add(core()(**connections), name=instance)
    return module


def guard_ring_schematic(probe: ProbeParams = PROBE_DEVICE, name="guard_ring"):
    supply = probe.ring.supply
    module = h.Module(name=name)
    for port in ("d", "g", "s", supply):
        module.add(h.Port(name=port))
    device = mos(probe.device, probe.width, probe.length, probe.fingers)
    module.add(device(d=module.d, g=module.g, s=module.s, b=getattr(module, supply)), name="m1")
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
    block = ringed(layout, name, core, ring, design.RING_MARGIN, drawn_bbox(core.cell))
    for port, (metal, area) in core.ports.items():
        if port not in tied:
            label(block.cell, port, metal, area)
    label(block.cell, ring.supply, *block.ports[ring.supply])
    return block.cell


def probe_ports(cell, device, x, y, track_w=0.5, track_space=0.3):
    """Source and drain ports of the probe placed at (x, y).

    A net of one strip is labelled on that strip. The strips of a larger net run down to a Metal2 track of its
    own below the Activ, with the drain track nearest.
    """
    ports = {}
    activ_y = y + device.activ.y0
    track_top = activ_y - 0.4
    for port, strips in (("d", device.drains()), ("s", device.sources())):
        if len(strips) == 1:
            ports[port] = ("Metal1", strips[0].moved(x, y))
            continue
        middles = [x + strip.cx for strip in strips]
        track = Rect(middles[0] - STRIP_WIDTH / 2, track_top - track_w, middles[-1] + STRIP_WIDTH / 2, track_top)
        rect(cell, "Metal2", track)
        for middle in middles:
            strip_to_track(cell, middle, track, activ_y)
        ports[port] = ("Metal2", track)
        track_top = track.y0 - track_space
    return ports


def guard_ring_layout(layout, probe: ProbeParams = PROBE_DEVICE, name="guard_ring"):
    """The probe centred in the ring of its type, with its strips joined by net and its gates by one bar."""
    top = layout.create_cell(name)
    ring = probe.ring
    device = mos_unit(layout, probe.device, probe.finger_w, probe.length, probe.fingers)

    # the origin is snapped before any edge is taken from it
    x = snap(-device.activ.cx)
    y = snap(-device.activ.cy)
    ports = probe_ports(top, device, x, y)
    place(top, device.cell, x, y)
    bar = gate_bar(top, device, x, y)
    inner = drawn_bbox(top).grown(design.RING_MARGIN + 0.3)
    ring_block = guard_ring(layout, ring, inner, name="guard_ring_ring")
    place(top, ring_block.cell)

    ports["g"] = ("Metal1", bar)
    ports.update(ring_block.ports)
    for port in ("s", "d", "g", ring.supply):
        label(top, port, *ports[port])
    return top


def guard_ring_cell(name, probe: ProbeParams):
    """Schematic and layout builders of a guard-ring test cell named name around probe."""
    return (lambda: guard_ring_schematic(probe, name), lambda layout: guard_ring_layout(layout, probe, name))


def mim_cell_layout(layout, name, params: MimParams):
    top = layout.create_cell(name)
    core = mim_layout(layout, params, name=f"{name}_core")
    place(top, core.cell)
    for port, (metal, area) in core.ports.items():
        label(top, port, metal, area)
    return top


def mixer_schematic(params):
    """The mixer's schematic, once its layout has been drawn in memory, so that sizes the layout cannot draw are
    refused before either view is written."""
    gilbert_mixer_layout(new_layout(), params)
    return gilbert_mixer_schematic(params)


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
    "guard_ring": guard_ring_cell("guard_ring", PROBE_DEVICE),
    "gilbert_mixer": (lambda: mixer_schematic(design.MIXER), lambda layout: gilbert_mixer_layout(layout).cell),
    "mim_array": (
        lambda: wrapped_schematic("mim_array", mim_schematic(design.COUPLING), "array"),
        lambda layout: mim_cell_layout(layout, "mim_array", design.COUPLING),
    ),
}

# Size-corner cells. The guard-ring probes are the parameter sets that once broke the generator: an Activ of
# 1.555 um puts the centred origin halfway between grid points, and several fingers give several strips a net.
SIZE_PROBES = {
    "size_guard_ring_long": ProbeParams(length=0.875),
    "size_guard_ring_fingers": ProbeParams(fingers=3),
    "size_guard_ring_pmos": ProbeParams(device="pmos", finger_w=1.5, length=0.13, fingers=4),
}
CELLS.update({name: guard_ring_cell(name, probe) for name, probe in SIZE_PROBES.items()})
