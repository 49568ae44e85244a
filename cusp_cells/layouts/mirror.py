from ..kit import RULES
from ..params import MirrorParams
from .draw import Block, Rect, rect, snap, via
from .rows import DUMMY, place_row, strip_to_track, tie_dummy, unit_row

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
    """One row of units of one finger, or of two fingers about a drain strip, each with its own source strips.

    The order is a palindrome, so every group has its centroid at the middle of the row.
    """
    name = name or f"mirror_{params.device}_core"
    cell = layout.create_cell(name)
    row = unit_row(layout, params.device, params.finger_w, params.length, params.unit_fingers, params.dummies_per_end,
                   unit_order(params), unit_gap)
    left = row.left
    right = row.right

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
    for group, drawn, x0, origin_x, bar in place_row(cell, row, activ_y):
        if group == DUMMY:
            pads.append(tie_dummy(cell, drawn, origin_x, activ_y, bar, rail))
            continue
        gates.append(bar)

        # sources to the source track, the drain to its group's track
        for strips, target in ((drawn.sources(), source), (drawn.drains(), tracks[group])):
            for strip in strips:
                strip_to_track(cell, origin_x + strip.cx, target, activ_y)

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
