import hashlib
import os
import re
from contextlib import contextmanager, suppress
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional

import hdl21 as h
import ihp_hdl21
import klayout.db as db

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
from .params import (DUMMIES_MAX, FINGER_MAX, FINGERS_MAX, LENGTH_MAX, MIM_SIDE_MAX, RING_WIDTH_MAX, MimParams,
                     MirrorParams, PairParams, QuadParams, RingParams, SizeError, check_device, check_finger,
                     check_length)
from .schematics.primitives import diff_pair as pair_schematic
from .schematics.primitives import mim_array as mim_schematic
from .schematics.primitives import mirror as mirror_schematic
from .schematics.primitives import mos
from .schematics.mixer import PORTS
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
        if type(self.fingers) is not int or not 1 <= self.fingers <= FINGERS_MAX:
            raise SizeError(f"fingers must be a positive whole number up to {FINGERS_MAX}, not {self.fingers!r}")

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


def guard_ring_schematic(probe: ProbeParams = PROBE_DEVICE, name="guard_ring", ring: RingParams = None):
    supply = (ring or probe.ring).supply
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


def guard_ring_layout(layout, probe: ProbeParams = PROBE_DEVICE, name="guard_ring", ring: RingParams = None):
    """The probe centred in the ring of its type, with its strips joined by net and its gates by one bar."""
    top = layout.create_cell(name)
    ring = ring or probe.ring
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


def guard_ring_cell(name, probe: ProbeParams, ring: RingParams = None):
    """Schematic and layout builders of a guard-ring test cell named name around probe."""
    return (lambda: guard_ring_schematic(probe, name, ring),
            lambda layout: guard_ring_layout(layout, probe, name, ring))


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


# cells that hold both views

@dataclass
class Cell:
    """A cell's schematic and layout, both built from one parameter set."""

    name: str
    ports: tuple
    schematic: Callable
    layout: Optional[Callable]
    params: object = None

    def write_spice(self, path):
        """The schematic as SPICE at path; nothing is left at path if the build fails."""
        output_file(path)
        with replacing(path) as scratch:
            module = self.schematic()
            ihp_hdl21.compile(module)
            with open(scratch, "w") as handle:
                h.netlist(module, handle, fmt="spice")
        return Path(path)

    def write_gds(self, path):
        """The layout as GDS at path, with every subcell named after this cell; nothing is left at path if the
        build fails."""
        if self.layout is None:
            raise BuildError(f"{self.name} has no layout generator yet, so its GDS cannot be written")
        output_file(path, ".gds")
        with replacing(path) as scratch:
            layout = new_layout()
            top = self.layout(layout)
            if top.name != self.name:
                raise BuildError(f"the layout generator of {self.name} drew a top cell named {top.name}")
            layout.write(str(scratch))

            # the kit's PCells are written as plain cells named after the device, so two files read into one
            # layout would merge devices of different sizes; read back, every subcell takes the cell's name
            owned = db.Layout()
            owned.read(str(scratch))
            for cell in owned.each_cell():
                if cell.name != self.name and not cell.name.startswith(f"{self.name}_"):
                    cell.name = f"{self.name}_{cell.name}"
            owned.write(str(scratch))
        return Path(path)


class BuildError(RuntimeError):
    pass


def output_folder(folder):
    """Refuse a folder that is a file, or that cannot be made or written, before anything is written to it."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise BuildError(f"{folder} is a file, not a folder")
    existing = next(parent for parent in (folder, *folder.parents) if parent.exists())
    if not existing.is_dir():
        raise BuildError(f"{folder} cannot be made, because {existing} is a file")
    if not os.access(existing, os.W_OK | os.X_OK):
        if existing == folder:
            raise BuildError(f"{folder} is not writable")
        raise BuildError(f"{folder} cannot be made, because {existing} is not writable")
    return folder


def output_file(path, suffix=None):
    path = Path(path)
    if path.is_dir():
        raise BuildError(f"{path} is a folder, not a file")
    if suffix and path.suffix != suffix:
        raise BuildError(f"{path} does not end in {suffix}")
    output_folder(path.parent)
    return path


@contextmanager
def replacing(path):
    """A temporary name beside path, renamed to path on success.

    On failure the temporary file and any earlier file at path are removed, so that the folder never holds a view
    that does not match the cell's present sources.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.stem}.{os.getpid()}.partial{path.suffix}")
    try:
        yield partial
        os.replace(partial, path)
    except BaseException:
        # a failed clean-up must not hide the build's own error
        for leftover in (partial, path):
            with suppress(OSError):
                leftover.unlink(missing_ok=True)
        raise


NAMES = {}
CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")


def claim(name, key):
    """Refuse a name that SPICE or the testbenches cannot carry, and a second cell of other parameters under an
    explicit name that is taken."""
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise SizeError(f"cell name {name!r} is not lower-case letters, digits and _, starting with a letter")
    if NAMES.setdefault(name, key) != key:
        raise SizeError(f"cell name {name} is taken by a cell of other parameters")


def figure(value):
    """A size for a cell name: 0.13 reads 0p13 and 4.0 reads 4."""
    return f"{value:g}".replace(".", "p")


def check_params(params, kind, function):
    if not isinstance(params, kind):
        raise SizeError(f"{function} takes a {kind.__name__}, not a {type(params).__name__}")


def ring_for(device, ring):
    """The ring of the device's type, or the one given if it is of that type."""
    expected = design.NMOS_RING if device == "nmos" else design.PMOS_RING
    if ring is None:
        return expected
    if not isinstance(ring, RingParams):
        raise SizeError(f"ring must be a RingParams or None, not {ring!r}")
    if ring.kind != expected.kind:
        raise SizeError(f"a {device} cell needs a {expected.kind} ring on {expected.supply}, not a {ring.kind} ring")
    return ring


def ring_suffix(device, ring):
    default = ring_for(device, None)
    if ring == default:
        return ""
    return f"_ring{figure(ring.width)}c{ring.contact_rows}"


def pair_cell(params: PairParams, name=None, ring: RingParams = None):
    """A common-centroid pair in its guard ring: ports gp gn dp dn s and the ring's supply."""
    check_params(params, PairParams, "diff_pair")
    ring = ring_for(params.device, ring)
    if name is None:
        name = (f"diff_pair_{params.device[0]}_w{figure(params.finger_w)}_l{figure(params.length)}"
                f"_f{params.fingers_per_side}_d{params.dummies_per_end}{ring_suffix(params.device, ring)}")
    claim(name, ("pair", params, ring))
    return Cell(name, ("gp", "gn", "dp", "dn", "s", ring.supply),
                lambda: wrapped_schematic(name, pair_schematic(params, name=f"{name}_core"), "pair", ring.supply,
                                          ("b",)),
                lambda layout: pair_cell_layout(layout, name, params, ring), params)


def mirror_cell(params: MirrorParams, name=None, ring: RingParams = None):
    """A current mirror in its guard ring, sources and bulk on the ring's supply: ports ref, out1... and the
    supply."""
    check_params(params, MirrorParams, "current_mirror")
    ring = ring_for(params.device, ring)
    ratios = "_".join(str(ratio) for ratio in params.ratios)
    if name is None:
        name = (f"mirror_{params.device[0]}_w{figure(params.finger_w)}_l{figure(params.length)}_r{ratios}"
                f"_u{params.unit_fingers}_d{params.dummies_per_end}{ring_suffix(params.device, ring)}")
    claim(name, ("mirror", params, ring))
    return Cell(name, tuple(params.groups) + (ring.supply,),
                lambda: wrapped_schematic(name, mirror_schematic(params, name=f"{name}_core"), "mirror",
                                          ring.supply, ("s",)),
                lambda layout: mirror_cell_layout(layout, name, params, ring), params)


def quad_cell(params: QuadParams, name=None, ring: RingParams = None):
    """The LO switching quad in its p ring: ports sp sn lop lon ifp ifn vss."""
    check_params(params, QuadParams, "lo_quad")
    ring = ring_for("nmos", ring)
    if name is None:
        name = (f"lo_quad_w{figure(params.finger_w)}_l{figure(params.length)}_f{params.fingers_per_switch}"
                f"_d{params.dummies_per_end}{ring_suffix('nmos', ring)}")
    claim(name, ("quad", params, ring))
    return Cell(name, ("sp", "sn", "lop", "lon", "ifp", "ifn", ring.supply),
                lambda: wrapped_schematic(name, quad_schematic(params, name=f"{name}_core"), "quad", ring.supply,
                                          ("b",)),
                lambda layout: quad_cell_layout(layout, name, params, ring), params)


def mim_cell(params: MimParams, name=None):
    """A MiM capacitor array: ports tGROUP and bGROUP for each group, and vss where there are dummies."""
    check_params(params, MimParams, "mim_array")
    assignment = hashlib.sha1(repr(params.assignment).encode()).hexdigest()[:6]
    if name is None:
        name = (f"mim_array_s{figure(params.unit_side)}_{params.rows}x{params.columns}"
                f"_d{params.dummy_rings}_{assignment}")
    claim(name, ("mim", params))
    return Cell(name, tuple(params.ports),
                lambda: wrapped_schematic(name, mim_schematic(params, name=f"{name}_core"), "array"),
                lambda layout: mim_cell_layout(layout, name, params), params)


def ring_cell(probe: ProbeParams = PROBE_DEVICE, name=None, ring: RingParams = None):
    """A guard ring of the probe's type around one probe device: ports d g s and the ring's supply."""
    check_params(probe, ProbeParams, "guard_ring")
    ring = ring_for(probe.device, ring)
    if name is None:
        name = (f"guard_ring_{probe.device[0]}_w{figure(probe.finger_w)}_l{figure(probe.length)}"
                f"_f{probe.fingers}{ring_suffix(probe.device, ring)}")
    claim(name, ("ring", probe, ring))
    return Cell(name, ("d", "g", "s", ring.supply), *guard_ring_cell(name, probe, ring), probe)


def mixer_cell(params=design.MIXER, name="gilbert_mixer"):
    claim(name, ("mixer", params))
    return Cell(name, PORTS, lambda: mixer_schematic(params),
                lambda layout: gilbert_mixer_layout(layout, params, name).cell, params)


def mixer_b_cell(params=design.MIXER_B, name="gilbert_mixer_b"):
    """Revision B of the mixer, which has no layout generator yet."""
    claim(name, ("mixer", params))
    return Cell(name, PORTS, lambda: gilbert_mixer_schematic(params, name), None, params)


CELLS = {cell.name: cell for cell in (
    pair_cell(design.TRANSCONDUCTOR, "diff_pair_n"),
    pair_cell(design.BLEEDER, "diff_pair_p"),
    mirror_cell(design.BIAS_MIRROR, "current_mirror"),
    quad_cell(design.LO_QUAD, "lo_quad"),
    ring_cell(PROBE_DEVICE, "guard_ring"),
    mixer_cell(),
    mixer_b_cell(),
    mim_cell(design.COUPLING, "mim_array"),
)}

# Size-corner cells, at the ends of each generator's ranges. The guard-ring probes are the parameter sets that
# once broke the generator: an Activ of 1.555 um puts the centred origin halfway between grid points, and several
# fingers give several strips a net.
SIZE_PROBES = {
    "size_guard_ring_long": ProbeParams(length=0.875),
    "size_guard_ring_fingers": ProbeParams(fingers=3),
    "size_guard_ring_pmos": ProbeParams(device="pmos", finger_w=1.5, length=0.13, fingers=4),
}
NARROW = {kind: RingParams(kind=kind, width=0.3, contact_rows=1) for kind in ("p", "n")}
WIDE_RING = {kind: RingParams(kind=kind, width=RING_WIDTH_MAX, contact_rows=14) for kind in ("p", "n")}
SPLIT = (("a", "b"), ("a", "b"))
SIZE_CELLS = [
    pair_cell(PairParams("nmos", 0.15, 0.13, 4, 0), "size_pair_n_smallest"),
    pair_cell(PairParams("pmos", 0.15, 0.13, 4, 0), "size_pair_p_smallest"),
    pair_cell(PairParams("nmos", FINGER_MAX, LENGTH_MAX, FINGERS_MAX, DUMMIES_MAX), "size_pair_n_largest"),
    pair_cell(PairParams("pmos", FINGER_MAX, LENGTH_MAX, FINGERS_MAX, DUMMIES_MAX), "size_pair_p_largest"),
    mirror_cell(MirrorParams("nmos", 0.15, 0.13, (1, 1, 1), 0, 1), "size_mirror_n_two"),
    mirror_cell(MirrorParams("pmos", 0.15, 0.13, (1, 1, 1), 0, 1), "size_mirror_p_two"),
    mirror_cell(MirrorParams("nmos", 5.0, 2.0, (1, 6, 2, 3, 5, 6), 2, 2), "size_mirror_n_five"),
    mirror_cell(MirrorParams("pmos", 5.0, 2.0, (1, 6, 2, 3, 5, 6), 2, 2), "size_mirror_p_five"),
    quad_cell(QuadParams(0.15, 0.13, 4, 0), "size_quad_smallest"),
    quad_cell(QuadParams(FINGER_MAX, LENGTH_MAX, 16, DUMMIES_MAX), "size_quad_largest"),
    mim_cell(MimParams(6.18, 2, 2, (("a", "b"), ("b", "a")), 1), "size_mim_smallest"),
    mim_cell(MimParams(MIM_SIDE_MAX, 2, 2, (("a", "b"), ("b", "a")), 1), "size_mim_large"),
    mim_cell(MimParams(6.5, 2, 6, (("a", "a", "a", "b", "b", "b"),) * 2, 1), "size_mim_oblong"),
    mim_cell(MimParams(6.5, 3, 3, (("a", "b", "a"), ("b", "a", "b"), ("a", "b", "a")), 0), "size_mim_bare"),
    ring_cell(ProbeParams("nmos"), "size_ring_p_narrow", NARROW["p"]),
    ring_cell(ProbeParams("pmos"), "size_ring_n_narrow", NARROW["n"]),
    ring_cell(ProbeParams("nmos"), "size_ring_p_wide", WIDE_RING["p"]),
    ring_cell(ProbeParams("pmos"), "size_ring_n_wide", WIDE_RING["n"]),
    *(ring_cell(probe, name) for name, probe in SIZE_PROBES.items()),
]
CELLS.update({cell.name: cell for cell in SIZE_CELLS})
