from ..kit import RULES
from ..params import MirrorParams
from .devices import STRIP_WIDTH, gate_bar, mos_unit
from .draw import Block, Rect, place, rect, snap, via

JOIN_W = 0.4


def unit_order(params: MirrorParams):
    """Group of every unit, left to right: the reference in the middle, the outputs dealt outwards."""
    remaining = {group: params.ratios[index] for index, group in enumerate(params.groups)}
    outward = ["ref"] * remaining.pop("ref")
    while any(remaining.values()):
        for group in sorted(remaining, key=lambda name: (-remaining[name], params.groups.index(name))):
            if remaining[group]:
                outward.append(group)
                remaining[group] -= 1
    return list(reversed(outward)) + outward


def mirror(layout, params: MirrorParams, name=None, track_w=0.5, source_w=1.0, track_space=0.3, unit_gap=0.6,
           rail_w=0.6):
    """One row of two-finger units, each with its own source strips and a drain strip in the middle.

    The order is a palindrome, so every group has its centroid at the middle of the row.
    """
    name = name or f"mirror_{params.device}_core"
    cell = layout.create_cell(name)
    unit = mos_unit(layout, params.device, params.finger_w, params.length, 2)
    dummy = None
    if params.dummies_per_end:
        dummy = mos_unit(layout, params.device, params.finger_w, params.length, params.dummies_per_end)

    row = unit_order(params)
    if dummy:
        row = ["dummy"] + row + ["dummy"]
    widths = [(dummy if group == "dummy" else unit).width for group in row]
    total = sum(widths) + unit_gap * (len(row) - 1)
    x = -snap(total / 2)
    positions = []
    for width in widths:
        positions.append(x)
        x = snap(x + width + unit_gap)
    left = positions[0]
    right = positions[-1] + widths[-1]

    # drain tracks in group order below the row, then the source track
    activ_y = 0.0
    tracks = {}
    top = activ_y - 0.4
    for group in params.groups:
        tracks[group] = Rect(0, top - track_w, 0, top)
        top -= track_w + track_space
    source = Rect(0, top - source_w, 0, top)

    join_x = snap(min(left, -right) - 0.6 - JOIN_W / 2)
    rail = Rect(join_x - JOIN_W / 2 - 0.3 - rail_w, source.y0, join_x - JOIN_W / 2 - 0.3, 0)
    for track in tracks.values():
        rect(cell, "Metal2", Rect(join_x - JOIN_W / 2, track.y0, -join_x + JOIN_W / 2, track.y1))
    rect(cell, "Metal2", Rect(rail.x0, source.y0, -rail.x0, source.y1))

    gates = []
    pads = []
    for group, x0 in zip(row, positions):
        drawn = dummy if group == "dummy" else unit
        origin_x = x0 - drawn.activ.x0
        origin_y = activ_y - drawn.activ.y0
        place(cell, drawn.cell, origin_x, origin_y)
        bar = gate_bar(cell, drawn, origin_x, origin_y)

        # dummies shorted to the rail on their side
        if group == "dummy":
            block = Rect(origin_x + drawn.strips[0].x0, activ_y, origin_x + drawn.strips[-1].x1, bar.y1)
            rect(cell, "Metal1", block)
            if x0 < 0:
                rect(cell, "Metal1", Rect(rail.x1, activ_y, block.x1, bar.y1))
            else:
                rect(cell, "Metal1", Rect(block.x0, activ_y, -rail.x1, bar.y1))
            pads.append(block)
            continue
        gates.append(bar)

        # sources to the source track, the drain to its group's track
        for strips, target in ((drawn.sources(), source), (drawn.drains(), tracks[group])):
            for strip in strips:
                middle = origin_x + strip.cx
                extension = Rect(middle - STRIP_WIDTH / 2, target.y0, middle + STRIP_WIDTH / 2, activ_y)
                rect(cell, "Metal1", extension)
                via(cell, Rect(extension.x0, target.y0, extension.x1, target.y1), 1, margin_x=RULES["via_in_metal"])

    # common gate along the bars, up to Metal2, and down to the reference drain on Metal3
    gate = Rect(gates[0].x0, gates[0].y0, gates[-1].x1, gates[0].y1)
    rect(cell, "Metal1", gate)
    rect(cell, "Metal2", Rect(join_x - JOIN_W / 2, gate.y0, gate.x1, gate.y1))
    via(cell, gate, 1, margin_y=RULES["via_in_metal"])
    diode = Rect(join_x - JOIN_W / 2, tracks["ref"].y0, join_x + JOIN_W / 2, gate.y1)
    rect(cell, "Metal3", diode)
    via(cell, Rect(diode.x0, gate.y0, diode.x1, gate.y1), 2, margin_y=RULES["via_in_metal"])
    via(cell, Rect(diode.x0, tracks["ref"].y0, diode.x1, tracks["ref"].y1), 2)

    # rails at both ends, tied to the source track
    top_y = max(bar.y1 for bar in gates + pads) + 0.3
    for rail_box in (Rect(rail.x0, source.y0, rail.x1, top_y), Rect(-rail.x1, source.y0, -rail.x0, top_y)):
        rect(cell, "Metal1", rail_box)
        via(cell, Rect(rail_box.x0, source.y0, rail_box.x1, source.y1), 1)

    if params.device == "pmos":
        rect(cell, "pSD", Rect(left - 0.18, activ_y - 0.30, right + 0.18, gate.y1 + 0.05))
        rect(cell, "NWell", Rect(rail.x0, source.y0, -rail.x0, top_y).grown(RULES["nwell_over_pactiv"]))

    ports = {group: ("Metal2", Rect(-JOIN_W / 2, track.y0, JOIN_W / 2, track.y1)) for group, track in tracks.items()}
    ports["s"] = ("Metal2", Rect(-JOIN_W / 2, source.y0, JOIN_W / 2, source.y1))
    ports["b"] = ("Metal1", Rect(rail.x0, source.y0, rail.x1, source.y1))
    return Block(cell, ports)
