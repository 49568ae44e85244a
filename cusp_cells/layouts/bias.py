from dataclasses import dataclass, field

import klayout.db as db

from .. import design
from ..kit import RULES
from ..schematics.mixer import BIAS_PORTS, bias_devices
from .devices import GATE_TAP, bar_span, contacted_bar, mos_unit
from .draw import Block, Rect, cut_array, drawn_bbox, nm, pcell, place, rect, region, snap, via
from .guard_ring import guard_ring, ringed
from .mim import mim_unit
from .mirror import mirror as mirror_core
from .rows import gate_stub, strip_to_track

# rows of the block, bottom to top; the resistors lie in the second NMOS ring, out of every NWell
ROWS = (
    ("nmos", ("mlo_dn1", "mlo_dn2", "mpd_lo_n", "msl", "men_x", "mpd_sg", "men_n", "mpd_n1", "mpd_nb")),
    ("nmos", ("rref", "rx", "mref1", "mref2", "msu_n", "msu", "mcn")),
    ("pmos", ("men_p", "msu_p", "mpd_ref", "mpd_m", "mpd_lo_p", "mlo_up")),
    ("mirror", ("mirror",)),
)
RINGS = {"nmos": design.NMOS_RING, "pmos": design.PMOS_RING, "mirror": design.PMOS_RING}
SUPPLIES = ("vss", "vdd")

TRACK_W = 0.5
SUPPLY_TRACK_W = 1.0
TRACK_SPACE = 0.3
CHANNEL_GAP = 0.4
TRUNK_W = 0.5
SUPPLY_TRUNK_W = 2.0
TRUNK_SPACE = 0.4
PORT_W = 0.6
SUPPLY_PORT_W = 2.0
PORT_SPACE = 0.5
EDGE_CLEAR = 1.5
SPINE_GAP = 1.0
ROW_SPACE = 1.5
DEVICE_GAP = 0.6
RESISTOR_GAP = 1.0
STUB_OVERLAP = 0.1
MIN_TRACK_LENGTH = 1.0

# the kick capacitor over the rows, its plates led out to the left on Metal4
KICK_INSET = 4.0
KICK_TAB = 1.0
KICK_WIRE = 0.5
KICK_PAD_GAP = 0.3


@dataclass
class Part:
    """A placed device: terminals taken down to the channel under its row and up to the channel over it."""

    below: list
    above: list


@dataclass
class Row:
    cell: db.Cell
    tracks: dict = field(default_factory=dict)

    def add(self, net, track):
        self.tracks.setdefault(net, []).append(track)


# planning

def channels(kind, names, devices):
    """Nets of each channel of a row: under and over a device row, or the mirror's own tracks."""
    if kind == "mirror":
        return [set(devices[names[0]].connections.values())]
    below = set()
    above = set()
    for name in names:
        connections = devices[name].connections
        if devices[name].kind == "rppd":
            below |= {connections["p"], connections["n"]}
        else:
            below |= {connections["s"], connections["d"]}
            above.add(connections["g"])
    return [below, above]


def trunk_nets(devices):
    """Nets that leave a channel: the ports and every net of two or more channels."""
    seen = {}
    for kind, names in ROWS:
        for nets in channels(kind, names, devices):
            for net in nets:
                seen[net] = seen.get(net, 0) + 1
    internal = sorted(net for net, count in seen.items() if count > 1 and net not in BIAS_PORTS)
    return list(BIAS_PORTS) + internal


def over_rows(devices):
    """Devices drawn over the rows rather than in them: the cmim capacitors."""
    return [name for name, device in devices.items() if device.kind == "cmim"]


def check_rows(devices):
    placed = [name for _, names in ROWS for name in names] + over_rows(devices)
    missing = sorted(set(devices) - set(placed))
    unknown = sorted(set(placed) - set(devices))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if missing or unknown or doubled:
        raise ValueError(f"bias rows do not match the schematic: missing {missing}, unknown {unknown}, "
                         f"placed twice {doubled}")
    for name in over_rows(devices):
        if set(devices[name].connections) != {"p", "n"}:
            raise ValueError(f"{name} is a cmim with terminals {sorted(devices[name].connections)}, not p and n")
    for kind, names in ROWS:
        for name in names:
            drawn = devices[name].kind
            if drawn != kind and not (kind == "nmos" and drawn == "rppd"):
                raise ValueError(f"{name} is {drawn} but sits in a {kind} row")


# devices

def gate_pad(cell, unit, x, y):
    """Poly bar over the gate ends of the unit placed at (x, y), with its Metal1 contact bar.

    The bar starts where the kit's gates end, which for a finger under 0.3 um is short of the usual extension
    over the Activ, and its cuts are kept a Metal1 space clear of the strips rather than at a fixed height.
    """
    bottom = y + max(finger.y1 for finger in unit.fingers)
    strips_top = y + max(strip.y1 for strip in unit.strips)
    x0, x1 = bar_span(x, unit.fingers)
    cut_y0 = snap(max(bottom + RULES["cont_in_poly"], strips_top + RULES["m1_space"] + RULES["m1_cont_endcap"]))
    cut_y1 = cut_y0 + RULES["cont_size"]
    rect(cell, "GatPoly", Rect(x0, bottom, x1, cut_y1 + RULES["cont_in_poly"]))
    cut_row = Rect(x0 + RULES["cont_in_poly"], cut_y0, x1 - RULES["cont_in_poly"], cut_y1)
    return contacted_bar(cell, cut_row)


def draw_mos(cell, device, x, activ_y):
    """The MOS device with its bounding box's left edge at x and its Activ bottom at activ_y."""
    finger_w, length, fingers = device.size
    unit = mos_unit(cell.layout(), device.kind, finger_w, length, fingers)
    box = Rect.from_box(unit.cell.bbox())
    origin_x = snap(x - box.x0)
    origin_y = snap(activ_y - unit.activ.y0)
    place(cell, unit.cell, origin_x, origin_y)
    pad = gate_pad(cell, unit, origin_x, origin_y)
    if device.kind == "pmos":
        activ = unit.activ.moved(origin_x, origin_y)
        rect(cell, "pSD", Rect(activ.x0 - 0.18, activ.y0 - 0.30, activ.x1 + 0.18, pad.y1 + 0.05))

    connections = device.connections
    below = [(connections["s"] if index % 2 == 0 else connections["d"], strip.moved(origin_x, origin_y))
             for index, strip in enumerate(unit.strips)]
    above = [(connections["g"], pad)]
    return Part(below, above)


def draw_resistor(cell, device, x, activ_y):
    """The rppd resistor turned to lie along the row, its left edge at x and its body on activ_y."""
    width, length = device.size
    resistor = pcell(cell.layout(), "rppd", w=width, l=length, b=0)
    turn = db.Trans(1, False, 0, 0)
    box = resistor.bbox().transformed(turn)
    trans = db.Trans(1, False, nm(x) - box.left, nm(activ_y))
    cell.insert(db.CellInstArray(resistor.cell_index(), trans))

    # the turn takes the bottom pad to the right end
    pads = sorted(region(resistor, "Metal1").merged().each(), key=lambda pad: pad.bbox().bottom)
    if len(pads) != 2:
        raise RuntimeError(f"the kit's rppd PCell drew {len(pads)} Metal1 pads, not 2")
    ends = [Rect.from_box(pad.bbox().transformed(trans)) for pad in pads]
    connections = device.connections
    return Part([(connections["p"], ends[0]), (connections["n"], ends[1])], [])


# rows

def stack_tracks(nets, edge, downward):
    """Tracks of nets stacked away from edge, the supply nearest."""
    ordered = sorted(nets, key=lambda net: (net not in SUPPLIES, net))
    tracks = {}
    for net in ordered:
        width = SUPPLY_TRACK_W if net in SUPPLIES else TRACK_W
        if downward:
            tracks[net] = Rect(0, edge - width, 0, edge)
            edge -= width + TRACK_SPACE
        else:
            tracks[net] = Rect(0, edge, 0, edge + width)
            edge += width + TRACK_SPACE
    return tracks


def device_row(layout, name, kind, names, devices, trunks, left):
    """Devices in a row over one channel of tracks, their gates up to a second channel, all in one ring."""
    row = Row(layout.create_cell(name))
    cell = row.cell
    ring = RINGS[kind]
    inner_x0 = left + ring.width
    x = inner_x0 + design.RING_MARGIN
    parts = []
    previous = None
    for instance in names:
        device = devices[instance]
        if previous:
            gap = RESISTOR_GAP if "rppd" in (device.kind, previous) else DEVICE_GAP
            x = snap(Rect.from_box(cell.bbox()).x1 + gap)
        draw = draw_resistor if device.kind == "rppd" else draw_mos
        parts.append(draw(cell, device, x, 0.0))
        previous = device.kind

    # channel under the devices and over their gate pads
    below_nets = {net for part in parts for net, _ in part.below}
    above_nets = {net for part in parts for net, _ in part.above}
    terminal_bottom = min(area.y0 for part in parts for _, area in part.below)
    below = stack_tracks(below_nets, snap(min(0.0, terminal_bottom) - CHANNEL_GAP), downward=True)
    pad_top = max(area.y1 for part in parts for _, area in part.above)
    above = stack_tracks(above_nets, snap(pad_top + CHANNEL_GAP), downward=False)

    spans = {}
    for part in parts:
        for net, area in part.below:
            track = below[net]
            strip_to_track(cell, area.cx, track, area.y0 + STUB_OVERLAP)
            spans.setdefault(("below", net), []).append(area.cx)
        for net, area in part.above:
            track = above[net]
            gate_stub(cell, area.cx, area, track)
            spans.setdefault(("above", net), []).append(area.cx)

    # the ring clears everything drawn so far, the tracks then run out over its left side
    extent = Rect.from_box(cell.bbox())
    inner = Rect(inner_x0, extent.y0 - design.RING_MARGIN, extent.x1 + design.RING_MARGIN,
                 extent.y1 + design.RING_MARGIN)
    ring_block = guard_ring(layout, ring, inner, name=f"{name}_ring")
    place(cell, ring_block.cell)

    for side, tracks in (("below", below), ("above", above)):
        for net, track in tracks.items():
            middles = spans[(side, net)]
            x0 = trunks[net].x0 if net in trunks else min(middles) - GATE_TAP / 2
            x1 = max(max(middles) + GATE_TAP / 2, x0 + MIN_TRACK_LENGTH)
            drawn = Rect(snap(x0), track.y0, snap(x1), track.y1)
            rect(cell, "Metal2", drawn)
            row.add(net, drawn)

    # ring tie where the supply track crosses the ring's left side
    supply = ring.supply
    if supply not in below:
        raise ValueError(f"row {name} has no {supply} track to tie its ring to")
    track = below[supply]
    via(cell, Rect(left, track.y0, inner_x0, track.y1), 1)
    return row


def mirror_row(layout, name, device, trunks, left):
    """The bias mirror in its own ring, its tracks run out to the left."""
    row = Row(layout.create_cell(name))
    cell = row.cell
    ring = RINGS["mirror"]
    core = mirror_core(layout, device.size, name=f"{name}_mirror")

    # the ring's inner edge meets the core's bulk rails, as in the mirror's own test cell
    block = ringed(layout, f"{name}_ringed", core, ring, design.RING_MARGIN, drawn_bbox(core.cell))
    dx = snap(left + ring.width - core.ports["b"][1].x0)
    place(cell, block.cell, dx, 0.0)

    for pin, net in device.connections.items():
        port = core.ports[pin][1].moved(dx, 0.0)
        track = Rect(trunks[net].x0, port.y0, port.x1, port.y1)
        rect(cell, "Metal2", track)
        row.add(net, track)
    return row


def kick_capacitor(cell, device, trunks, spans, left):
    """A cmim over the rows right of the spine. Its plates leave to the left on Metal4 and land on their nets'
    trunks: the bottom plate on a Metal5 tab, the top plate by TopVia1 onto a Metal5 pad of its own. Both wires lie
    where the two trunks overlap."""
    width, length = device.size
    bottom_net, top_net = device.connections["n"], device.connections["p"]
    low = max(spans[bottom_net][0], spans[top_net][0])
    high = min(spans[bottom_net][1], spans[top_net][1])
    unit = mim_unit(cell.layout(), width)
    if length != width:
        raise ValueError(f"{device.name} is drawn square, not {width:g} um by {length:g} um")
    enclosure = -unit.bottom.x0
    pad = RULES["tm1_width"]

    # the top plate's pad lies left of the bottom plate, and the bottom plate's tab below it
    mim_x = snap(left + KICK_INSET + pad + KICK_PAD_GAP + enclosure)
    mim_y = snap(low + enclosure + KICK_PAD_GAP)
    tab_y = mim_y - enclosure
    pad_y = snap(tab_y + KICK_TAB + 2 * RULES["mx_space_wide"])
    if pad_y + pad > high - KICK_PAD_GAP:
        raise ValueError(f"the trunks of {bottom_net} and {top_net} overlap by {high - low:.2f} um, too little for "
                         f"the plates of {device.name}")
    place(cell, unit.cell, mim_x + unit.origin[0], mim_y + unit.origin[1])
    plate_x0 = mim_x + unit.bottom.x0
    pad_x0 = snap(plate_x0 - KICK_PAD_GAP - pad)

    # bottom plate: a Metal5 tab out to the left, Via4 at its end
    tab = Rect(pad_x0, tab_y, plate_x0 + KICK_TAB, tab_y + KICK_TAB)
    rect(cell, "Metal5", tab)
    landings = {bottom_net: via(cell, Rect(pad_x0, tab_y, pad_x0 + pad, tab_y + KICK_TAB), 4)}

    # top plate: TopMetal1 out to a pad, TopVia1 down to Metal5 and Via4 down to Metal4
    pad_area = Rect(pad_x0, pad_y, pad_x0 + pad, pad_y + pad)
    rect(cell, "TopMetal1", Rect(pad_x0, pad_y, mim_x + unit.top.x0 + KICK_TAB, pad_y + pad))
    rect(cell, "Metal5", pad_area)
    cut_array(cell, "TopVia1", pad_area, RULES["topvia1_size"], RULES["topvia1_space"],
              max(RULES["topvia1_in_metal5"], RULES["topvia1_in_topmetal1"]))
    via(cell, pad_area, 4)

    # Metal4 from each landing to its trunk, Via3 on the trunk
    for net, y in ((bottom_net, tab_y + KICK_TAB / 2), (top_net, pad_y + pad / 2)):
        trunk = trunks[net]
        rect(cell, "Metal4", Rect(trunk.x0, y - KICK_WIRE / 2, pad_x0 + pad, y + KICK_WIRE / 2))
        via(cell, Rect(trunk.x0, y - KICK_WIRE / 2, trunk.x1, y + KICK_WIRE / 2), 3)
    return landings


# block

def bias_block(layout, params=design.MIXER, name="gilbert_mixer_bias"):
    """The bias-and-enable block: rows of devices in their rings right of a spine of vertical Metal3 trunks.

    Every port is a Metal2 bar that starts at the block's left edge (x = 0) below the rows and ends on its trunk.
    """
    devices = {device.name: device for device in bias_devices(params)}
    check_rows(devices)
    cell = layout.create_cell(name)

    # spine columns, supplies first
    trunks = {}
    x = EDGE_CLEAR
    for net in trunk_nets(devices):
        width = SUPPLY_TRUNK_W if net in SUPPLIES else TRUNK_W
        trunks[net] = Rect(x, 0, x + width, 0)
        x = snap(x + width + TRUNK_SPACE)
    left = snap(x - TRUNK_SPACE + SPINE_GAP)

    # ports stacked below the rows
    ports = {}
    y = 0.0
    for net in BIAS_PORTS:
        width = SUPPLY_PORT_W if net in SUPPLIES else PORT_W
        ports[net] = ("Metal2", Rect(0.0, y, trunks[net].x1, y + width))
        y = snap(y + width + PORT_SPACE)
    reach = {net: [area] for net, (_, area) in ports.items()}
    for _, area in ports.values():
        rect(cell, "Metal2", area)

    y = snap(y - PORT_SPACE + ROW_SPACE)
    for index, (kind, names) in enumerate(ROWS, start=1):
        row_name = f"{name}_row{index}"
        if kind == "mirror":
            row = mirror_row(layout, row_name, devices[names[0]], trunks, left)
        else:
            row = device_row(layout, row_name, kind, names, devices, trunks, left)
        box = Rect.from_box(row.cell.bbox())
        dy = snap(y - box.y0)
        place(cell, row.cell, 0.0, dy)
        for net, tracks in row.tracks.items():
            reach.setdefault(net, []).extend(track.moved(0.0, dy) for track in tracks)
        y = snap(box.y1 + dy + ROW_SPACE)

    # trunks from their lowest to their highest track, with a via stack onto each
    spans = {}
    for net, column in trunks.items():
        areas = reach[net]
        trunk = Rect(column.x0, min(area.y0 for area in areas), column.x1, max(area.y1 for area in areas))
        rect(cell, "Metal3", trunk)
        spans[net] = (trunk.y0, trunk.y1)
        for area in areas:
            via(cell, Rect(trunk.x0, area.y0, trunk.x1, area.y1), 2)

    for name in over_rows(devices):
        kick_capacitor(cell, devices[name], trunks, spans, left)
    return Block(cell, ports)
