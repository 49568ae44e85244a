from ..kit import RULES
from ..params import QuadParams
from ..schematics.primitives import QUAD_SWITCHES as SWITCHES
from .draw import Block, Rect, place, rect, snap, via
from .rows import DUMMY, gate_stub, place_row, strip_to_track, tie_dummy, unit_row

ROW = ["ms1", "ms2", "ms3", "ms4", "ms4", "ms3", "ms2", "ms1"]

# the turned half carries these nets on the tracks drawn for the keys
TURN = {"sp": "sn", "sn": "sp", "ifp": "ifn", "ifn": "ifp", "lop": "lop", "lon": "lon"}

JOIN_W = 0.4


def quad(layout, params: QuadParams, name=None, track_w=0.5, gate_w=0.4, space=0.3, unit_gap=0.6, rail_w=0.6):
    """Upper row ms1 ms2 ms3 ms4 ms4 ms3 ms2 ms1, and the same half turned by 180 degrees below it.

    The turn swaps sp with sn and ifp with ifn, so it maps ms1 onto ms4 and ms2 onto ms3, and every switch has
    two units in each row around the common centre.
    """
    name = name or "lo_quad_core"
    half = layout.create_cell(f"{name}_half")
    cell = layout.create_cell(name)
    row = unit_row(layout, "nmos", params.finger_w, params.length, params.unit_fingers, params.dummies_per_end,
                   ROW, unit_gap)

    # source and drain tracks from the centre line up, then the row, then the LO tracks
    tracks = {}
    y = space / 2
    for net in ("sn", "sp", "ifn", "ifp"):
        tracks[net] = Rect(0, y, 0, y + track_w)
        y += track_w + space
    activ_y = snap(tracks["ifp"].y1 + 0.4)
    bar_top = activ_y + row.unit.height + RULES["gat_extension"] + 0.28
    tracks["lop"] = Rect(0, bar_top + space, 0, bar_top + space + gate_w)
    tracks["lon"] = Rect(0, tracks["lop"].y1 + space, 0, tracks["lop"].y1 + space + gate_w)

    # joins to the turned half on Metal3, left of the row, then the bulk rail
    joins = {}
    x = snap(min(row.left, -row.right) - 0.6 - JOIN_W / 2)
    for net in ("ifp", "sp", "lop", "lon"):
        joins[net] = Rect(x - JOIN_W / 2, -tracks[TURN[net]].y1, x + JOIN_W / 2, tracks[net].y1)
        x = snap(x - JOIN_W - 0.4)
    rail_x1 = snap(joins["lon"].x0 - 0.3)
    rail = Rect(rail_x1 - rail_w, -tracks["lon"].y1, rail_x1, tracks["lon"].y1)

    track_x0 = joins["lon"].x0
    for track in tracks.values():
        rect(half, "Metal2", Rect(track_x0, track.y0, -track_x0, track.y1))
    rect(half, "Metal1", rail)

    for kind, drawn, x0, origin_x, bar in place_row(half, row, activ_y):
        if kind == DUMMY:
            tie_dummy(half, drawn, origin_x, activ_y, bar, rail)
            continue

        source, gate, drain = SWITCHES[kind]
        for strips, net in ((drawn.sources(), source), (drawn.drains(), drain)):
            for strip in strips:
                strip_to_track(half, origin_x + strip.cx, tracks[net], activ_y)
        gate_stub(half, x0 + drawn.width / 2, bar, tracks[gate])

    for net, join in joins.items():
        rect(half, "Metal3", join)
        upper = tracks[net]
        lower = tracks[TURN[net]]
        via(half, Rect(join.x0, upper.y0, join.x1, upper.y1), 2)
        via(half, Rect(join.x0, -lower.y1, join.x1, -lower.y0), 2)

    place(cell, half)
    place(cell, half, rotate=True)

    # ports at the middle of each join, so both halves reach them alike
    ports = {}
    for net, join in joins.items():
        area = Rect(join.x0, join.cy - JOIN_W / 2, join.x1, join.cy + JOIN_W / 2)
        ports[net] = ("Metal3", area)
        if TURN[net] != net:
            ports[TURN[net]] = ("Metal3", area.rotated())
    ports["b"] = ("Metal1", Rect(rail.x0, -JOIN_W / 2, rail.x1, JOIN_W / 2))
    return Block(cell, ports)
