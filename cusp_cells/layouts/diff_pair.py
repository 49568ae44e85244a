from ..kit import RULES
from ..params import PairParams
from .devices import GATE_TAP, STRIP_WIDTH, gate_bar, mos_unit
from .draw import Block, Rect, place, rect, snap, via

ROW_PATTERN = "ABBA"


def diff_pair(layout, params: PairParams, name=None, source_w=1.0, drain_w=0.5, gate_w=0.4,
              track_space=0.3, unit_gap=0.6, rail_w=0.6):
    """Two rows, ABBA over BAAB, drawn as one half and the same half turned by 180 degrees.

    The turn maps every A device onto a B device, so both sides get the same wiring.
    """
    name = name or f"diff_pair_{params.device}_core"
    half = layout.create_cell(f"{name}_half")
    cell = layout.create_cell(name)

    unit = mos_unit(layout, params.device, params.finger_w, params.length, params.unit_fingers)
    dummy = None
    if params.dummies_per_end:
        dummy = mos_unit(layout, params.device, params.finger_w, params.length, params.dummies_per_end)

    # row order and x positions
    row = list(ROW_PATTERN)
    if dummy:
        row = ["D"] + row + ["D"]
    widths = [(dummy if kind == "D" else unit).width for kind in row]
    total = sum(widths) + unit_gap * (len(row) - 1)
    x = -snap(total / 2)
    positions = []
    for width in widths:
        positions.append(x)
        x = snap(x + width + unit_gap)
    units_left = positions[0]
    units_right = positions[-1] + widths[-1]

    # tracks, upper half, centre line through the source track
    source = Rect(0, -source_w / 2, 0, source_w / 2)
    drain_b = Rect(0, source.y1 + track_space, 0, source.y1 + track_space + drain_w)
    drain_a = Rect(0, drain_b.y1 + track_space, 0, drain_b.y1 + track_space + drain_w)
    activ_y = snap(drain_a.y1 + 0.4)
    activ_top = activ_y + unit.height
    bar_top = activ_top + RULES["gat_extension"] + 0.30 - 0.02
    gate_a = Rect(0, bar_top + track_space, 0, bar_top + track_space + gate_w)
    gate_b = Rect(0, gate_a.y1 + track_space, 0, gate_a.y1 + track_space + gate_w)
    top = gate_b.y1

    # joins between the halves on Metal3, and the bulk rail, left of the units
    join_w = 0.4
    drain_join_x = snap(min(units_left, -units_right) - 0.6 - join_w / 2)
    gate_join_x = snap(drain_join_x - join_w - 0.4)
    rail_x1 = snap(gate_join_x - join_w / 2 - 0.3)
    rail = Rect(rail_x1 - rail_w, -top, rail_x1, top)
    track_x0 = gate_join_x - join_w / 2
    track_x1 = -track_x0

    def track(span):
        return Rect(track_x0, span.y0, track_x1, span.y1)

    for span in (source, drain_a, drain_b, gate_a, gate_b):
        rect(half, "Metal2", track(span))
    rect(half, "Metal1", rail)

    # units, strips down to the drain and source tracks, gates up to theirs
    for kind, x0 in zip(row, positions):
        device = dummy if kind == "D" else unit
        place(half, device.cell, x0 - device.activ.x0, activ_y - device.activ.y0)
        bar = gate_bar(half, device, x0 - device.activ.x0, activ_y - device.activ.y0)

        if kind == "D":
            block = Rect(x0 + device.strips[0].x0 - device.activ.x0, activ_y,
                         x0 + device.strips[-1].x1 - device.activ.x0, bar.y1)
            rect(half, "Metal1", block)
            if x0 < 0:
                tie = Rect(rail.x0, activ_y, block.x1, activ_y + min(1.0, unit.height))
            else:
                tie = Rect(block.x0, activ_y, -rail.x0, activ_y + min(1.0, unit.height))
            rect(half, "Metal1", tie)
            continue

        drain_track = drain_a if kind == "A" else drain_b
        for role, strips in (("s", device.sources()), ("d", device.drains())):
            target = source if role == "s" else drain_track
            for strip in strips:
                middle = x0 + strip.cx - device.activ.x0
                extension = Rect(middle - STRIP_WIDTH / 2, target.y0, middle + STRIP_WIDTH / 2, activ_y)
                rect(half, "Metal1", extension)
                via(half, Rect(extension.x0, target.y0, extension.x1, target.y1), 1, margin_x=RULES["via_in_metal"])

        gate_track = gate_a if kind == "A" else gate_b
        middle = x0 + device.width / 2
        stub = Rect(middle - GATE_TAP / 2, bar.y0, middle + GATE_TAP / 2, gate_track.y1)
        rect(half, "Metal1", stub)
        via(half, Rect(stub.x0, gate_track.y0, stub.x1, gate_track.y1), 1)

    # gate A and drain A of this half meet the turned copy's B tracks
    gate_join = Rect(gate_join_x - join_w / 2, -gate_b.y1, gate_join_x + join_w / 2, gate_a.y1)
    drain_join = Rect(drain_join_x - join_w / 2, -drain_b.y1, drain_join_x + join_w / 2, drain_a.y1)
    rect(half, "Metal3", gate_join)
    rect(half, "Metal3", drain_join)
    via(half, Rect(gate_join.x0, gate_a.y0, gate_join.x1, gate_a.y1), 2)
    via(half, Rect(gate_join.x0, -gate_b.y1, gate_join.x1, -gate_b.y0), 2)
    via(half, Rect(drain_join.x0, drain_a.y0, drain_join.x1, drain_a.y1), 2)
    via(half, Rect(drain_join.x0, -drain_b.y1, drain_join.x1, -drain_b.y0), 2)

    # implant and well over each row
    if params.device == "pmos":
        row_x0 = units_left - 0.18
        row_x1 = units_right + 0.18
        rect(half, "pSD", Rect(row_x0, activ_y - 0.30, row_x1, bar_top + 0.05))

    place(cell, half)
    place(cell, half, rotate=True)

    if params.device == "pmos":
        rect(cell, "NWell", Rect(rail.x0, -top, -rail.x0, top).grown(RULES["nwell_over_pactiv"]))

    gate_port = Rect(gate_join.x0, gate_a.y0, gate_join.x1, gate_a.y1)
    drain_port = Rect(drain_join.x0, drain_a.y0, drain_join.x1, drain_a.y1)
    ports = {
        "gp": ("Metal2", gate_port),
        "gn": ("Metal2", gate_port.rotated()),
        "dp": ("Metal2", drain_port),
        "dn": ("Metal2", drain_port.rotated()),
        "s": ("Metal2", Rect(-join_w / 2, source.y0, join_w / 2, source.y1)),
        "b": ("Metal1", Rect(rail.x0, -join_w / 2, rail.x1, join_w / 2)),
    }
    return Block(cell, ports)
