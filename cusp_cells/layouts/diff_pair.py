from dataclasses import dataclass

from ..kit import RULES
from ..params import PairParams
from .draw import Block, Rect, place, rect, snap, via
from .rows import DUMMY, Row, gate_stub, place_row, strip_to_track, tie_dummy, unit_row

ROW_PATTERN = "ABBA"
JOIN_W = 0.4


@dataclass
class Floorplan:
    """Rows, tracks and joins of the upper half; y = 0 runs through the source track."""

    row: Row
    activ_y: float
    source: Rect
    drain_a: Rect
    drain_b: Rect
    gate_a: Rect
    gate_b: Rect
    gate_join: Rect
    drain_join: Rect
    rail: Rect

    def track(self, span):
        x0 = self.gate_join.x0
        return Rect(x0, span.y0, -x0, span.y1)


def _floorplan(row, source_w, drain_w, gate_w, space, rail_w):
    source = Rect(0, -source_w / 2, 0, source_w / 2)
    drain_b = Rect(0, source.y1 + space, 0, source.y1 + space + drain_w)
    drain_a = Rect(0, drain_b.y1 + space, 0, drain_b.y1 + space + drain_w)
    activ_y = snap(drain_a.y1 + 0.4)
    bar_top = activ_y + row.unit.height + RULES["gat_extension"] + 0.28
    gate_a = Rect(0, bar_top + space, 0, bar_top + space + gate_w)
    gate_b = Rect(0, gate_a.y1 + space, 0, gate_a.y1 + space + gate_w)

    # joins to the turned half on Metal3, then the bulk rail, left of the units
    drain_join_x = snap(min(row.left, -row.right) - 0.6 - JOIN_W / 2)
    gate_join_x = snap(drain_join_x - JOIN_W - 0.4)
    gate_join = Rect(gate_join_x - JOIN_W / 2, -gate_b.y1, gate_join_x + JOIN_W / 2, gate_a.y1)
    drain_join = Rect(drain_join_x - JOIN_W / 2, -drain_b.y1, drain_join_x + JOIN_W / 2, drain_a.y1)
    rail_x1 = snap(gate_join.x0 - 0.3)
    rail = Rect(rail_x1 - rail_w, -gate_b.y1, rail_x1, gate_b.y1)
    return Floorplan(row, activ_y, source, drain_a, drain_b, gate_a, gate_b, gate_join, drain_join, rail)


def _draw_half(half, plan, device):
    for span in (plan.source, plan.drain_a, plan.drain_b, plan.gate_a, plan.gate_b):
        rect(half, "Metal2", plan.track(span))
    rect(half, "Metal1", plan.rail)

    for kind, drawn, x0, origin_x, bar in place_row(half, plan.row, plan.activ_y):
        if kind == DUMMY:
            tie_dummy(half, drawn, origin_x, plan.activ_y, bar, plan.rail)
            continue

        # strips down to the source and drain tracks, gate up to its track
        drain_track = plan.drain_a if kind == "A" else plan.drain_b
        for target, strips in ((plan.source, drawn.sources()), (drain_track, drawn.drains())):
            for strip in strips:
                strip_to_track(half, origin_x + strip.cx, target, plan.activ_y)
        gate_stub(half, x0 + drawn.width / 2, bar, plan.gate_a if kind == "A" else plan.gate_b)

    # this half's A tracks meet the turned half's B tracks, which carry the A devices there
    rect(half, "Metal3", plan.gate_join)
    rect(half, "Metal3", plan.drain_join)
    for join, upper, lower in ((plan.gate_join, plan.gate_a, plan.gate_b),
                               (plan.drain_join, plan.drain_a, plan.drain_b)):
        via(half, Rect(join.x0, upper.y0, join.x1, upper.y1), 2)
        via(half, Rect(join.x0, -lower.y1, join.x1, -lower.y0), 2)

    if device == "pmos":
        row_x0 = plan.row.left - 0.18
        row_x1 = -row_x0
        bar_top = plan.gate_a.y0 - 0.3
        rect(half, "pSD", Rect(row_x0, plan.activ_y - 0.30, row_x1, bar_top + 0.05))


def diff_pair(layout, params: PairParams, name=None, source_w=1.0, drain_w=0.5, gate_w=0.4,
              track_space=0.3, unit_gap=0.6, rail_w=0.6):
    """Two rows, ABBA over BAAB, drawn as one half and the same half turned by 180 degrees.

    The turn maps every A device onto a B device, so both sides get the same wiring.
    """
    name = name or f"diff_pair_{params.device}_core"
    cell = layout.create_cell(name)
    row = unit_row(layout, params.device, params.finger_w, params.length, params.unit_fingers,
                   params.dummies_per_end, ROW_PATTERN, unit_gap)
    plan = _floorplan(row, source_w, drain_w, gate_w, track_space, rail_w)

    half = layout.create_cell(f"{name}_half")
    _draw_half(half, plan, params.device)
    place(cell, half)
    place(cell, half, rotate=True)

    if params.device == "pmos":
        rail = plan.rail
        rect(cell, "NWell", Rect(rail.x0, rail.y0, -rail.x0, rail.y1).grown(RULES["nwell_over_pactiv"]))

    gate_port = Rect(plan.gate_join.x0, plan.gate_a.y0, plan.gate_join.x1, plan.gate_a.y1)
    drain_port = Rect(plan.drain_join.x0, plan.drain_a.y0, plan.drain_join.x1, plan.drain_a.y1)
    ports = {
        "gp": ("Metal2", gate_port),
        "gn": ("Metal2", gate_port.rotated()),
        "dp": ("Metal2", drain_port),
        "dn": ("Metal2", drain_port.rotated()),
        "s": ("Metal2", Rect(-JOIN_W / 2, plan.source.y0, JOIN_W / 2, plan.source.y1)),
        "b": ("Metal1", Rect(plan.rail.x0, -JOIN_W / 2, plan.rail.x1, JOIN_W / 2)),
    }
    return Block(cell, ports)
