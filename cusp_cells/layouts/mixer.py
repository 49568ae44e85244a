from dataclasses import dataclass

import klayout.db as db

from .. import design
from ..kit import RULES
from ..params import SizeError
from .bias import bias_block
from .devices import gate_bar, mos_unit
from .diff_pair import diff_pair
from .draw import Block, Rect, cut_array, drawn_bbox, label, nm, pcell, rect, region, snap, via
from .guard_ring import guard_ring, ringed
from .mim import mim_array
from .quad import quad

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
M1, M2, M3, M4, M5, TM1, TM2 = range(7)

PAD = 0.4
TM1_PAD = 1.64
TV1_M5_PAD = 0.62
WIRE = 0.5
WIDE = 2.0

# gaps between the column's blocks, bottom to top
ARRAY_GAP = 3.0
GATE_GAP = 8.0
LO_GAP = 15.0
LOAD_GAP = 6.0
QUAD_GAP = 3.0
FILTER_GAP = 8.0

# outer wiring lanes, as offsets beyond the coupling arrays' sides
IF_LANE = 3.0
GATE_LANE = 5.0
SUPPLY_LANE = 10.0
LANE_W = 5.0
STRAP = 4.0
EDGE = 12.0

# Metal3 trunks between the VDD lane and the bias block, left to right
TRUNKS = ("vss", "nbias", "m", "vlo", "yr", "xr")


# placing and wiring

@dataclass
class Placed:
    """A block placed in the mixer, with its ports in the mixer's coordinates."""

    ports: dict
    bbox: Rect

    def port(self, name):
        return self.ports[name][1]


def put(parent, block, x, y, mirror=False, turns=0):
    """Place block with its origin at (x, y), mirrored about its x axis first and then turned by quarter turns."""
    trans = db.Trans(turns, mirror, nm(x), nm(y))
    parent.insert(db.CellInstArray(block.cell.cell_index(), trans))
    ports = {}
    for name, (metal, area) in block.ports.items():
        ports[name] = (metal, Rect.from_box(trans * area.box()))
    return Placed(ports, Rect.from_box(trans * block.cell.bbox()))


def hwire(cell, level, x0, x1, y, width=WIRE):
    shape = Rect(x0, snap(y - width / 2), x1, snap(y - width / 2) + width)
    rect(cell, METALS[level], shape)
    return shape


def vwire(cell, level, x, y0, y1, width=WIRE):
    shape = Rect(snap(x - width / 2), y0, snap(x - width / 2) + width, y1)
    rect(cell, METALS[level], shape)
    return shape


def centred(x, y, width, height):
    """A rectangle of the given size centred on (x, y), its lower left corner on the grid."""
    x0 = snap(x - width / 2)
    y0 = snap(y - height / 2)
    return Rect(x0, y0, x0 + width, y0 + height)


def via1_on(cell, metal1):
    """One Via1 in the middle of a small Metal1 shape, with a Metal2 pad over it."""
    size = RULES["via_size"]
    rect(cell, "Via1", centred(metal1.cx, metal1.cy, size, size))
    pad = centred(metal1.cx, metal1.cy, PAD, PAD)
    rect(cell, "Metal2", pad)
    return pad


def stack(cell, x, y, low, high, width=PAD, height=PAD):
    """Vias from metal level low up to high at (x, y), with a pad on every metal between."""
    area = centred(x, y, width, height)
    for level in range(low, high):
        if level < M5:
            via(cell, area, level + 1)
        elif level == M5:
            # TopVia1 needs a TopMetal1 pad of at least 1.64 um; a small stack gets a Metal5 pad around one cut
            if width >= TM1_PAD and height >= TM1_PAD:
                metal5, top = area, area
            else:
                metal5 = Rect(x - TV1_M5_PAD / 2, y - TV1_M5_PAD / 2, x + TV1_M5_PAD / 2, y + TV1_M5_PAD / 2)
                top = Rect(x - TM1_PAD / 2, y - TM1_PAD / 2, x + TM1_PAD / 2, y + TM1_PAD / 2)
            rect(cell, "Metal5", metal5)
            rect(cell, "TopMetal1", top)
            margin = max(RULES["topvia1_in_metal5"], RULES["topvia1_in_topmetal1"]) if metal5 is top else \
                RULES["topvia1_in_metal5"]
            cut_array(cell, "TopVia1", metal5, RULES["topvia1_size"], RULES["topvia1_space"], margin)
        else:
            if width < RULES["tm2_width"] or height < RULES["tm2_width"]:
                raise ValueError(f"a TopVia2 stack needs {RULES['tm2_width']:g} um of TopMetal2 each way")
            rect(cell, "TopMetal1", area)
            rect(cell, "TopMetal2", area)
            cut_array(cell, "TopVia2", area, RULES["topvia2_size"], RULES["topvia2_space"], RULES["topvia2_in_metal"])
    return area


# devices of the core that are not primitives

@dataclass
class Resistor:
    bottom: Rect
    top: Rect
    extent: Rect


def resistor(cell, kind, size, x, top_y):
    """The kit's resistor PCell standing upright, body centred on x, its upper terminal centred on top_y."""
    width, length = size
    device = pcell(cell.layout(), kind, w=float(width), l=float(length), b=0)
    ends = sorted((Rect.from_box(p.bbox()) for p in region(device, "Metal1").merged().each()), key=lambda r: r.y0)
    if len(ends) != 2:
        raise RuntimeError(f"the kit's {kind} PCell drew {len(ends)} terminals, not 2")
    origin_x = snap(x - width / 2)
    origin_y = snap(top_y - ends[1].cy)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(origin_x), nm(origin_y))))
    bottom, upper = (end.moved(origin_x, origin_y) for end in ends)

    # each terminal grows away from the body until a via pad fits on it
    grow = max(0.0, PAD - bottom.height)
    bottom = Rect(bottom.x0, snap(bottom.y0 - grow), bottom.x1, bottom.y1)
    upper = Rect(upper.x0, upper.y0, upper.x1, snap(upper.y1 + grow))
    rect(cell, "Metal1", bottom)
    rect(cell, "Metal1", upper)
    body = Rect.from_box(device.bbox()).moved(origin_x, origin_y)
    return Resistor(bottom, upper, Rect(body.x0, bottom.y0, body.x1, upper.y1))


def down_from_bar(cell, bar, x, y):
    """TopMetal1 from a top-plate bar to a landing pad centred on (x, y), along the bar first if x is beside it."""
    half = TM1_PAD / 2
    if x - half < bar.x0 or x + half > bar.x1:
        rect(cell, "TopMetal1", Rect(min(bar.x0, x - half), bar.y0, max(bar.x1, x + half), bar.y1))
    rect(cell, "TopMetal1", Rect(x - half, min(bar.y0, y - half), x + half, max(bar.y1, y + half)))


@dataclass
class Switch:
    source: Rect
    drain: Rect
    gate: Rect
    outer: Rect


def ringed_device(layout, cell, kind, size, x, y, outward, name):
    """A single MOS centred at (x, y) in its own ring, its source towards outward (-1 left, 1 right).

    Source and drain leave the strips' lower ends on Metal1 turned outwards, and end on Metal2 pads; the gate
    bar's Metal1 is returned as drawn.
    """
    finger_w, length, fingers = size
    if fingers != 1:
        raise SizeError(f"the mixer draws each replica ({name}) with one finger, not {fingers}")
    device = mos_unit(layout, kind, finger_w, length, fingers)
    origin_x = snap(x - device.activ.cx)
    origin_y = snap(y - device.activ.cy)
    cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(nm(origin_x), nm(origin_y))))
    bar = gate_bar(cell, device, origin_x, origin_y)
    activ = device.activ.moved(origin_x, origin_y)

    pads = []
    for strip, direction in ((device.strips[0], -1), (device.strips[-1], 1)):
        middle = origin_x + strip.cx
        drop = snap(activ.y0 - 0.6)
        half = strip.width / 2
        rect(cell, "Metal1", Rect(middle - half, drop, middle + half, activ.y0 + 0.1))
        end = snap(middle + direction * 0.8)
        if direction < 0:
            metal1 = Rect(end - PAD / 2, drop - PAD / 2, middle + half, drop + PAD / 2)
        else:
            metal1 = Rect(middle - half, drop - PAD / 2, end + PAD / 2, drop + PAD / 2)
        rect(cell, "Metal1", metal1)
        pads.append(via1_on(cell, Rect(end - PAD / 2, drop - PAD / 2, end + PAD / 2, drop + PAD / 2)))

    drawn = Rect(min(pads[0].x0, activ.x0), pads[0].y0, max(pads[1].x1, activ.x1), bar.y1)
    inner = drawn.grown(0.6)
    inner = Rect(snap(inner.x0), snap(inner.y0), snap(inner.x1), snap(inner.y1))
    ring_params = design.NMOS_RING if kind == "nmos" else design.PMOS_RING
    ring = guard_ring(layout, ring_params, inner, name=name)
    put(cell, ring, 0, 0)

    # the source is on the outer side, so that replicas either side of the axis are mirror images
    source, drain = pads if outward < 0 else reversed(pads)
    return Switch(source, drain, bar, inner.grown(ring_params.width))


# the core column, bottom to top

def gilbert_mixer(layout, params=design.MIXER, name="gilbert_mixer"):
    top = layout.create_cell(name)
    column = Column(layout, top, params, name)
    column.arrays()
    column.pairs()
    column.supply_replicas()
    column.quad()
    column.loads()
    column.supplies()
    column.bias(bias_block(layout, params, name=f"{name}_bias"))
    column.supply_straps()
    for port, (metal, area) in column.pins.items():
        label(top, port, metal, area)
    for net, area in column.straps.items():
        label(top, net, "TopMetal2", area)
    return Block(top, column.pins)


class Column:
    def __init__(self, layout, top, params, name):
        self.layout = layout
        self.top = top
        self.params = params
        self.name = name
        self.pins = {}
        self.straps = {}
        self.rails = {}

    def cell(self, suffix):
        return f"{self.name}_{suffix}"

    def fits(self, what, area):
        """Refuse a part of the column that reaches the IF lanes beside the coupling arrays."""
        limit = -self.lane(IF_LANE) - 1.0
        if area.x0 < -limit or area.x1 > limit:
            raise SizeError(f"{what} spans x = {area.x0:g} to {area.x1:g} um, beyond the {limit:g} um either side of "
                            f"the axis that the coupling arrays ({self.params.coupling.unit_side:g} um units) leave "
                            "inside the IF lanes")

    @staticmethod
    def reach(block, first, second):
        """The y span of two ports together; the primitives place a pair of ports half a turn apart, so a route
        drawn to both spans is a mirror image on either side of the axis."""
        one = block.port(first)
        other = block.port(second)
        return Rect(0, min(one.y0, other.y0), 0, max(one.y1, other.y1))

    def ringed(self, core, ring, suffix):
        return ringed(self.layout, self.cell(suffix), core, ring, design.RING_MARGIN, drawn_bbox(core.cell))

    def lane(self, offset):
        """x of an outer lane on the left; its mirror image is on the right."""
        return snap(self.cp.bbox.x0 - offset)

    def rail(self, net, y, x0, width=WIRE):
        """A Metal2 rail of a bias net, from x0 right to the net's trunk beside the bias block."""
        self.rails[net] = self.rails.get(net, []) + [hwire(self.top, M2, x0, self.trunk(net) + WIRE / 2, y, width)]

    def trunk(self, net):
        return snap(-self.lane(SUPPLY_LANE) + LANE_W / 2 + 1.5 + TRUNKS.index(net) * 1.0)

    def arrays(self):
        """cp turned upside down at the bottom and cn above it, their RF plates facing across a gap."""
        block = mim_array(self.layout, self.params.coupling, name=self.cell("coupling"))
        self.coupling = block
        extent = block.bbox()
        middle = snap(extent.cx)
        self.cp = put(self.top, block, -middle, extent.y1, mirror=True)
        self.cn = put(self.top, block, -middle, self.cp.bbox.y1 + ARRAY_GAP - extent.y0)

        # RF plates joined straight across the gap, with the shield between them carried on
        for side, pin in (("bp", "rfp"), ("bn", "rfn")):
            lower = self.cp.port(side)
            upper = self.cn.port(side)
            rect(self.top, "Metal5", Rect(lower.x0, lower.y0, lower.x1, upper.y1))
            y = (lower.y1 + upper.y0) / 2
            if side == "bp":
                self.pins[pin] = ("Metal5", hwire(self.top, M5, self.lane(EDGE), lower.x0, y, 1.0))
            else:
                self.pins[pin] = ("Metal5", hwire(self.top, M5, lower.x1, -self.lane(EDGE), y, 1.0))
        lower = self.cp.port("bp")
        upper = self.cn.port("bp")
        rect(self.top, "Metal5", Rect(lower.x1 + 1.0, lower.y1, self.cp.port("bn").x0 - 1.0, upper.y0))
        self.shield_ties = [((lower.y1 + upper.y0) / 2, M3, M5)]

    def pairs(self):
        """mn1 above cn and mb1 above mn1, gates fed from below, bias resistors beside the gate landings."""
        params = self.params
        nmos = self.ringed(diff_pair(self.layout, params.transconductor, name=self.cell("transconductor_core")),
                           design.NMOS_RING, "transconductor")
        pmos = self.ringed(diff_pair(self.layout, params.bleeder, name=self.cell("bleeder_core")),
                           design.PMOS_RING, "bleeder")
        self.mn1 = put(self.top, nmos, 0, self.cn.bbox.y1 + GATE_GAP - nmos.ports["outer"][1].y0)
        self.mb1 = put(self.top, pmos, 0, self.mn1.port("outer").y1 + GATE_GAP - pmos.ports["outer"][1].y0)
        self.fits("the transconductor mn1 in its ring", self.mn1.port("outer"))
        self.fits("the bleeding pair mb1 in its ring", self.mb1.port("outer"))

        # NMOS gates straight up from the top plates of cn
        landing = self.mn1.port("outer").y0 - 1.5
        for side, plate in (("gp", "tp"), ("gn", "tn")):
            gate = self.mn1.port(side)
            bar = self.cn.port(plate)
            # the landing stays over the bar, so that TopMetal1 keeps its spacing to the array's shield
            x = min(max(gate.cx, bar.x0 + TM1_PAD / 2), bar.x1 - TM1_PAD / 2)
            down_from_bar(self.top, bar, x, landing)
            stack(self.top, x, landing, M3, TM1)
            hwire(self.top, M3, min(x, gate.cx), max(x, gate.cx), landing, PAD)
            rect(self.top, "Metal3", Rect(gate.x0, landing - PAD / 2, gate.x1, self.reach(self.mn1, "gp", "gn").y1))
        self.bias_resistors(self.mn1, landing, self.cn.bbox.y1, "nbias", ("rbnp", "rbnn"))

        # PMOS gates from the top plates of cp, up the gate lanes on TopMetal1
        landing = self.mb1.port("outer").y0 - 1.5
        for side, plate, direction in (("gp", "tp", 1), ("gn", "tn", -1)):
            gate = self.mb1.port(side)
            bar = self.cp.port(plate)
            lane = direction * self.lane(GATE_LANE)
            outer = bar.x0 if direction > 0 else bar.x1
            rect(self.top, "TopMetal1", Rect(lane - TM1_PAD / 2 * direction, bar.y0, outer, bar.y1))
            rect(self.top, "TopMetal1", Rect(lane - TM1_PAD / 2, bar.y0, lane + TM1_PAD / 2, landing + TM1_PAD / 2))
            rect(self.top, "TopMetal1", Rect(lane, landing - TM1_PAD / 2, gate.cx, landing + TM1_PAD / 2))
            stack(self.top, gate.cx, landing, M3, TM1)
            rect(self.top, "Metal3", Rect(gate.x0, landing - PAD / 2, gate.x1, self.reach(self.mb1, "gp", "gn").y1))
        self.bias_resistors(self.mb1, landing, self.mn1.port("outer").y1, "m", ("rbpp", "rbpn"))

        # sources on their tracks, tied to the bulk rails at both ends
        for pair in (self.mn1, self.mb1):
            source = pair.port("s")
            rail = pair.port("b")
            track = Rect(rail.x0, source.y0, -rail.x0, source.y1)
            rect(self.top, "Metal2", track)
            for x in (rail.cx, -rail.cx):
                via(self.top, Rect(x - rail.width / 2, track.y0, x + rail.width / 2, track.y1), 1)
        self.shield_ties.append((self.mn1.port("s").cy, M2, M3))

        # drains: one Metal3 line each side, from mn1 up through mb1
        self.x_lines = {}
        for side in ("dp", "dn"):
            lower = self.mn1.port(side)
            bottom = self.reach(self.mn1, "dp", "dn").y0
            self.x_lines[side] = Rect(lower.x0, bottom, lower.x1, self.mb1.port("outer").y1 + 1.0)
            rect(self.top, "Metal3", self.x_lines[side])

    def supply_replicas(self):
        """mnr and mnr2 on mn1's source track and mbr on mb1's supply strap, each in its own ring to the right of
        the pair, whose lower side lies on the track or strap."""
        params = self.params
        for pair, kind, size, devices in ((self.mn1, "nmos", params.n_replica, (("mnr", "xr", "nbias"),
                                                                                  ("mnr2", "yr", "nbias"))),
                                          (self.mb1, "pmos", params.p_replica, (("mbr", "yr", "m"),))):
            # mb1's supply leaves on the wide strap; the ring's lower side lies along the top of the track or strap
            source = pair.port("s")
            height = source.height if kind == "nmos" else STRAP
            track = Rect(source.x0, source.cy - height / 2, source.x1, source.cy + height / 2)
            ring = design.NMOS_RING if kind == "nmos" else design.PMOS_RING
            side = track.y1 - ring.width / 2
            rise = size[0] / 2 + 0.6 + PAD / 2 + 0.6 + ring.width / 2
            y = snap(side + rise)
            tops = []
            switches = []
            for index, (name, drain_net, gate_net) in enumerate(devices):
                x = snap(pair.port("outer").x1 + 4.0 + 7.0 * index)
                switch = ringed_device(self.layout, self.top, kind, size, x, y, -1, self.cell(f"{name}_ring"))
                self.fits(f"supply replica {name} in its ring", switch.outer)
                band = Rect(switch.outer.x0, track.y1 - ring.width, switch.outer.x1, track.y1)
                via(self.top, band, 1)
                stack(self.top, switch.source.cx, switch.source.cy, M2, M3)
                vwire(self.top, M3, switch.source.cx, side, switch.source.cy, PAD)
                stack(self.top, switch.source.cx, side, M2, M3, PAD, ring.width)
                via1_on(self.top, switch.gate)
                switches.append((switch, drain_net, gate_net))
                tops.append(switch.outer.y1)

            # drains and gates up on Metal3 to rails above the rings
            nets = []
            for _, drain_net, gate_net in switches:
                nets += [net for net in (gate_net, drain_net) if net not in nets]
            levels = {net: max(tops) + 1.0 + index * 1.0 for index, net in enumerate(nets)}
            for switch, drain_net, gate_net in switches:
                for pad, net in ((switch.drain, drain_net), (switch.gate, gate_net)):
                    stack(self.top, pad.cx, pad.cy, M2, M3)
                    vwire(self.top, M3, pad.cx, pad.cy, levels[net], PAD)
                    stack(self.top, pad.cx, levels[net], M2, M3)
            left = switches[0][0].outer.x0
            for net, level in levels.items():
                self.rail(net, level, left)

    def bias_resistors(self, pair, landing, floor, net, names):
        """rhigh resistors beside the gate landings, above floor: upper ends to the gates on Metal3, lower ends on a
        rail."""
        size = self.params.bias_r
        for side, direction in (("gp", -1), ("gn", 1)):
            gate = pair.port(side)
            x = snap(gate.cx + direction * 5.0)
            device = resistor(self.top, "rhigh", size, x, landing)
            self.fits(f"bias resistor {names[direction > 0]}", device.extent)
            if device.extent.y0 < floor + 0.5:
                raise SizeError(f"bias resistor {names[direction > 0]} of {size[1]:g} um does not fit in the "
                                f"{GATE_GAP:g} um under its pair")
            via1_on(self.top, device.top)
            stack(self.top, x, device.top.cy, M2, M3)
            hwire(self.top, M3, min(x, gate.cx), max(x, gate.cx), device.top.cy, PAD)
            via1_on(self.top, device.bottom)
            if direction < 0:
                left = x - PAD / 2
                y = device.bottom.cy
        self.rail(net, y, left)

    def quad(self):
        """lo_quad above mb1, cl turned upside down above it, and the LO bias and switch replicas between."""
        params = self.params
        block = self.ringed(quad(self.layout, params.quad, name=self.cell("quad_core")), design.NMOS_RING, "quad")
        self.ms = put(self.top, block, 0, self.mb1.port("outer").y1 + QUAD_GAP - block.ports["outer"][1].y0)
        outer = self.ms.port("outer")
        self.fits("the LO quad in its ring", outer)
        self.shield_ties.append((outer.y0 + design.NMOS_RING.width / 2, M1, M3))

        # the pairs' drains step over to the quad's source joins
        jog = self.mb1.port("outer").y1 + 1.0
        for drain, source in (("dp", "sp"), ("dn", "sn")):
            line = self.x_lines[drain]
            target = self.ms.port(source)
            rect(self.top, "Metal3", Rect(min(line.x0, target.x0), jog - 0.2, max(line.x1, target.x1), jog + 0.2))
            rect(self.top, "Metal3", Rect(target.x0, jog - 0.2, target.x1, self.reach(self.ms, "sp", "sn").y1))

        coupling = self.coupling
        extent = coupling.bbox()
        middle = snap(extent.cx)
        self.cl = put(self.top, coupling, -middle, outer.y1 + LO_GAP + extent.y1, mirror=True)
        self.shield_ties.append((self.cl.bbox.cy, M3, M4))

        # IF outputs up out of the ring, then outwards on Metal1 under the LO lines
        if_y = outer.y1 + 1.0
        self.if_lines = {}
        for net, direction in (("ifp", 1), ("ifn", -1)):
            join = self.ms.port(net)
            rect(self.top, "Metal3", Rect(join.x0, self.reach(self.ms, "ifp", "ifn").y0, join.x1, if_y + PAD / 2))
            stack(self.top, join.cx, if_y, M1, M3)
            lane = direction * self.lane(IF_LANE)
            hwire(self.top, M1, min(join.cx, lane), max(join.cx, lane), if_y, 1.0)
            stack(self.top, lane, if_y, M1, M3, 1.0, 1.0)
            self.if_lines[net] = (lane, if_y)

        # LO bias rails and switch replica rails cross under the LO lines
        for index, net in enumerate(("vlo", "m", "yr")):
            self.rail(net, if_y + 1.5 + index * 1.0, self.lane(IF_LANE) + 1.5)
        rails_top = if_y + 1.5 + 2 * 1.0 + WIRE / 2

        # LO gates down from the top plates of cl: lop on the quad's left join, lon on its right one
        lop = self.ms.port("lop")
        lon = self.ms.port("lon")
        lon = Rect(-lon.x1, lon.y0, -lon.x0, lon.y1)
        landing = self.cl.bbox.y0 - 2.0
        reach = max(abs(lop.cx), abs(lon.cx))
        jog = outer.y1 - design.NMOS_RING.width / 2
        for net, join, plate, direction in (("glp", lop, "tp", -1), ("gln", lon, "tn", 1)):
            bar = self.cl.port(plate)
            x_lo = direction * reach
            down_from_bar(self.top, bar, x_lo, landing)
            stack(self.top, x_lo, landing, M3, TM1)

            # the quad's lop and lon joins sit 0.8 um apart, so the left line steps out to mirror the right one
            rect(self.top, "Metal3", Rect(join.x0, self.reach(self.ms, "lop", "lon").y0, join.x1, jog + PAD / 2))
            rect(self.top, "Metal3", Rect(min(join.x0, x_lo - PAD / 2), jog - PAD / 2, max(join.x1, x_lo + PAD / 2),
                                          jog + PAD / 2))
            vwire(self.top, M3, x_lo, jog - PAD / 2, landing + PAD / 2, PAD)
            join = Rect(x_lo - PAD / 2, jog, x_lo + PAD / 2, landing)

            # LO bias resistor, its lower end on vlo
            x = snap(join.cx + direction * 3.0)
            device = resistor(self.top, "rhigh", params.bias_r, x, landing - 1.0)
            self.fits(f"LO bias resistor {'rblp' if direction < 0 else 'rbln'}", device.extent)
            via1_on(self.top, device.top)
            stack(self.top, x, device.top.cy, M2, M3)
            hwire(self.top, M3, min(x, join.cx), max(x, join.cx), device.top.cy, PAD)
            if device.bottom.y0 < rails_top + 0.5:
                raise SizeError(f"LO bias resistor {'rblp' if direction < 0 else 'rbln'} of {params.bias_r[1]:g} um "
                                f"does not fit in the {LO_GAP:g} um between the quad and cl")
            via1_on(self.top, device.bottom)
            stack(self.top, x, device.bottom.cy, M2, M3)
            vwire(self.top, M3, x, self.rails["vlo"][0].y0, device.bottom.cy, PAD)
            stack(self.top, x, self.rails["vlo"][0].cy, M2, M3)

            # switch replica: gate on the LO line by Metal4, drain on m and source on yr
            switch = ringed_device(self.layout, self.top, "nmos", params.switch_replica,
                                   snap(join.cx + direction * 9.0), rails_top + 4.0, direction,
                                   self.cell(f"replica_{net}_ring"))
            self.fits(f"switch replica {'mcr_p' if direction < 0 else 'mcr_n'} in its ring", switch.outer)
            via1_on(self.top, switch.gate)
            stack(self.top, switch.gate.cx, switch.gate.cy, M2, M4)
            stack(self.top, join.cx, switch.gate.cy, M3, M4)
            hwire(self.top, M4, min(join.cx, switch.gate.cx), max(join.cx, switch.gate.cx), switch.gate.cy, PAD)
            for pad, rail in ((switch.drain, "m"), (switch.source, "yr")):
                stack(self.top, pad.cx, pad.cy, M2, M3)
                vwire(self.top, M3, pad.cx, self.rails[rail][-1].cy, pad.cy, PAD)
                stack(self.top, pad.cx, self.rails[rail][-1].cy, M2, M3)

            # the replica's ring on the quad's ring, by Metal3 over the rails and the IF line
            tie_x = switch.outer.cx
            stack(self.top, tie_x, switch.outer.y0 + 0.5, M1, M3)
            quad_edge = outer.x0 + 0.5 if direction < 0 else outer.x1 - 0.5
            corner = outer.y1 - 0.5
            vwire(self.top, M3, tie_x, corner, switch.outer.y0 + 0.5, PAD)
            hwire(self.top, M3, min(tie_x, quad_edge), max(tie_x, quad_edge), corner, PAD)
            stack(self.top, quad_edge, corner, M1, M3)

    def loads(self):
        """rlp and rln either side of the axis with one VDD tap, and the IF filter turned on its side above them."""
        params = self.params
        base = self.cl.bbox.y1 + LOAD_GAP
        width, length = params.load_r
        x = snap(width / 2 + 2.0)
        ends = {}
        for net, direction in (("ifp", -1), ("ifn", 1)):
            device = resistor(self.top, "rppd", params.load_r, direction * x, base + length + 1.0)
            self.fits(f"load resistor {'rlp' if direction < 0 else 'rln'}", device.extent)
            ends[net] = device
        # one VDD tap for both loads: a Metal1 plate over their upper ends with Via1 all over it, and a Metal2 strap
        # out to the right of rln, where the supply steps up to TopMetal2
        tap = Rect(ends["ifp"].top.x0, ends["ifp"].top.y0, ends["ifn"].top.x1, ends["ifp"].top.y0 + STRAP)
        via(self.top, tap, 1)
        step = snap(tap.x1 + 1.0 + STRAP)
        rect(self.top, "Metal2", Rect(tap.x0, tap.y0, step + STRAP, tap.y1))
        stack(self.top, step, tap.cy, M2, TM2, 2 * STRAP, STRAP)
        self.vdd_y = tap.cy
        self.vdd_step = step
        self.pins["vdd"] = ("Metal2", Rect(-0.5, tap.y0, 0.5, tap.y1))

        # IF lanes up from the quad to the loads' lower ends
        for net, device in ends.items():
            lane, if_y = self.if_lines[net]
            bottom = device.bottom
            vwire(self.top, M3, lane, if_y, bottom.cy + 0.5, 1.0)
            stack(self.top, lane, bottom.cy, M1, M3, 1.0, 1.0)
            hwire(self.top, M1, min(lane, bottom.cx), max(lane, bottom.cx), bottom.cy, PAD)

        # IF filter: its top plates of ifp end up on the left, those of ifn on the right
        block = mim_array(self.layout, params.if_filter, name=self.cell("if_filter"))
        extent = block.bbox()
        self.cf = put(self.top, block, snap(extent.cy), tap.y1 + FILTER_GAP - extent.x0, turns=1)
        ifp_bar = self.cf.port("tp")
        ifn_bar = self.cf.port("tn")
        below = self.cf.bbox.y0 - 2.0
        for net, bar in (("ifp", ifp_bar), ("ifn", ifn_bar)):
            lane, _ = self.if_lines[net]
            rect(self.top, "TopMetal1", Rect(bar.x0, below - TM1_PAD / 2, bar.x1, bar.y1))
            stack(self.top, bar.cx, below, M3, TM1)
            vwire(self.top, M3, lane, ends[net].bottom.cy, below + 0.5, 1.0)
            hwire(self.top, M3, min(lane, bar.cx), max(lane, bar.cx), below, 1.0)

        # the filter's bottom plates on the loads' tap
        for plate in ("bp", "bn"):
            bar = self.cf.port(plate)
            rect(self.top, "Metal5", Rect(bar.x0, self.vdd_y - 0.5, bar.x1, bar.y1))
            stack(self.top, bar.cx, self.vdd_y, M2, M5, bar.width, 1.0)
        self.vdd_span = (min(self.cf.port("bp").cx, self.cf.port("bn").cx),
                         max(self.cf.port("bp").cx, self.cf.port("bn").cx))
        hwire(self.top, M2, *self.vdd_span, self.vdd_y, 1.0)
        self.pins["ifp"] = ("Metal3", Rect(self.if_lines["ifp"][0] - 0.5, below - 0.5, self.if_lines["ifp"][0] + 0.5,
                                           below + 0.5))
        self.pins["ifn"] = ("Metal3", Rect(self.if_lines["ifn"][0] - 0.5, below - 0.5, self.if_lines["ifn"][0] + 0.5,
                                           below + 0.5))

    def supplies(self):
        """VSS spine on the axis, from cp up to below the IF filter; VDD lane on the right from the loads' tap down
        to mb1."""
        tie_y = self.cf.bbox.y0 - 4.5
        spine = Rect(-WIDE / 2, self.cp.bbox.y0 + 2.0, WIDE / 2, tie_y + WIDE / 2)
        rect(self.top, "Metal3", spine)
        for y, low, high in self.shield_ties:
            stack(self.top, 0, y, low, high, WIDE, 1.0)

        # the IF filter's dummy ring, on Metal4 across the IF lanes and up on Metal5 into both lower corner units
        corner = self.cf.port("vss")
        stack(self.top, 0, tie_y, M3, M4, WIDE, WIDE)
        hwire(self.top, M4, corner.cx, -corner.cx, tie_y, WIDE)
        for x in (corner.cx, -corner.cx):
            stack(self.top, x, tie_y, M4, M5, WIDE, WIDE)
            vwire(self.top, M5, x, tie_y, corner.cy, WIDE)
        # the VSS pin sits on mn1's source track, which carries most of the supply current
        track = self.mn1.port("s")
        self.pins["vss"] = ("Metal2", Rect(-0.5, track.y0, 0.5, track.y1))
        rect(self.top, "Metal2", self.pins["vss"][1])

        # VDD lane on TopMetal2 on the right, from the loads' tap down to mb1, whose supply track leaves its ring on a
        # wide Metal2 strap with Via1 over the ring's side
        lane = -self.lane(SUPPLY_LANE)
        source = self.mb1.port("s")
        outer = self.mb1.port("outer")
        hwire(self.top, M2, -self.mb1.port("b").x0, outer.x1, source.cy, source.height)
        side = Rect(outer.x1 - design.PMOS_RING.width, source.cy - STRAP / 2, outer.x1, source.cy + STRAP / 2)
        via(self.top, side, 1)
        hwire(self.top, M2, side.x0, lane, source.cy, STRAP)
        stack(self.top, lane, source.cy, M2, TM2, LANE_W - 1.0, STRAP)
        stack(self.top, lane, self.vdd_y, M2, TM2, LANE_W - 1.0, STRAP)
        hwire(self.top, TM2, self.vdd_step, lane, self.vdd_y, STRAP)
        self.vdd_lane = vwire(self.top, TM2, lane, source.cy - STRAP / 2, self.vdd_y + STRAP / 2, LANE_W)

        # LO inputs out to the sides on the bottom plates' metal
        for plate, pin, direction in (("bp", "lop", -1), ("bn", "lon", 1)):
            bar = self.cl.port(plate)
            edge = direction * self.lane(EDGE) * -1
            self.pins[pin] = ("Metal5", hwire(self.top, M5, min(edge, bar.cx), max(edge, bar.cx), bar.cy, 1.0))

    def bias(self, block):
        """The bias block right of the trunks, its bottom level with mn1's ring; each port on its net's trunk."""
        left = self.trunk(TRUNKS[-1]) + 2.0
        extent = block.bbox()
        self.bias_block = put(self.top, block, snap(left - extent.x0), snap(self.mn1.port("outer").y0 - extent.y0))
        ports = self.bias_block.ports

        # vss on mn1's source track
        source = self.mn1.port("s")
        hwire(self.top, M2, self.mn1.port("b").x0 * -1, self.trunk("vss") + 0.5, source.cy, source.height)
        self.rails["vss"] = [Rect(0, source.y0, 0, source.y1)]

        # the VSS trunk runs the whole length of the others, between them and the core
        spans = {net: [rail.cy for rail in self.rails[net]] + [ports[net][1].cy] for net in TRUNKS}
        spans["vss"] += [y for values in spans.values() for y in values]
        for net in TRUNKS:
            metal, port = ports[net]
            x = self.trunk(net)
            width = 1.0 if net == "vss" else WIRE
            rails = self.rails[net]
            vwire(self.top, M3, x, min(spans[net]) - width / 2, max(spans[net]) + width / 2, width)
            for rail in rails:
                stack(self.top, x, rail.cy, M2, M3, width, rail.height)
            hwire(self.top, M2, x - width / 2, port.x0 + 0.1, port.cy, min(port.height, width))
            if metal == "Metal3":
                stack(self.top, port.x0 + 0.3, port.cy, M2, M3, PAD, min(port.height, width))
            stack(self.top, x, port.cy, M2, M3, width, min(port.height, width))

        metal, port = ports["vdd"]
        lane = -self.lane(SUPPLY_LANE)
        height = max(port.height, RULES["tm2_width"])
        hwire(self.top, M2, lane, port.x0 + 0.1, port.cy, port.height)
        stack(self.top, lane, port.cy, M2, TM2, LANE_W - 1.0, height)
        vwire(self.top, TM2, lane, min(port.cy - height / 2, self.vdd_lane.y0), self.vdd_lane.y1, LANE_W)

        # pads of one net closer than a spacing would be a DRC error, so they are merged
        source = self.mb1.port("s")
        if abs(port.cy - source.cy) < STRAP + 3.0:
            for level in range(M2, TM2):
                rect(self.top, METALS[level], Rect(lane - (LANE_W - 1.0) / 2, min(port.cy, source.cy) - 1.0,
                                                   lane + (LANE_W - 1.0) / 2, max(port.cy, source.cy) + 1.0))
        if metal == "Metal3":
            stack(self.top, port.x0 + 0.3, port.cy, M2, M3, PAD, min(port.height, WIDE))
        self.pins["en"] = ports["en"]

    def supply_straps(self):
        """vdd and vss again on TopMetal2 straps across the bias block, where a router or a power grid reaches them
        from above. vdd leaves the VDD lane at mb1's supply strap, and vss is stacked up from its trunk at mn1's
        source track."""
        left = self.bias_block.bbox.x0
        right = self.bias_block.bbox.x1
        source = self.mb1.port("s")
        self.straps["vdd"] = hwire(self.top, TM2, self.vdd_lane.x1, right, source.cy, STRAP)

        # TopMetal2 over the trunk would lie 1 um from the VDD lane, so the stack steps right on Metal4 first
        track = self.mn1.port("s")
        trunk = self.trunk("vss")
        stack(self.top, trunk, track.cy, M3, M4, 1.0, STRAP)
        hwire(self.top, M4, trunk - 0.5, left + STRAP, track.cy, STRAP)
        stack(self.top, left + STRAP / 2, track.cy, M4, TM2, STRAP, STRAP)
        self.straps["vss"] = hwire(self.top, TM2, left, right, track.cy, STRAP)
