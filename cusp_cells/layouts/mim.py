from dataclasses import dataclass

from ..kit import RULES
from ..params import DUMMY, MIM_GAP, MimParams, top_buses
from .draw import Block, Rect, cut_array, pcell, place, rect, region, snap, via

GAP = MIM_GAP
TAB_W = 1.0
METAL5_BAR = 1.0
TOPMETAL1_BAR = 2.0
BAR_SPACE = 1.0


@dataclass
class Unit:
    """The kit's cmim PCell, with its MIM, bottom plate and top plate relative to the MIM's lower left corner."""

    cell: object
    origin: tuple
    mim: Rect
    bottom: Rect
    top: Rect


def mim_unit(layout, side):
    cell = pcell(layout, "cmim", w=float(side), l=float(side))
    drawn = {}
    for name in ("MIM", "Metal5", "TopMetal1"):
        shapes = region(cell, name)
        if shapes.is_empty():
            raise RuntimeError(f"the kit's cmim PCell drew no {name} for a side of {side} um")
        drawn[name] = Rect.from_box(shapes.bbox())
    corner = drawn["MIM"]
    shifted = {name: area.moved(-corner.x0, -corner.y0) for name, area in drawn.items()}
    return Unit(cell, (-corner.x0, -corner.y0), shifted["MIM"], shifted["Metal5"], shifted["TopMetal1"])


def bus_slots(unit, side, count):
    """x ranges of the groups' TopMetal2 buses over a column, spread over the middle of the top plate."""
    plate = unit.top
    width, space = top_buses(side, count)
    if count * width + (count - 1) * space > plate.width + 1e-9:
        raise RuntimeError(f"{count} TopMetal2 buses of {width:g} um at {space:g} um do not fit on the "
                           f"{plate.width:g} um top plate that the kit's cmim PCell drew for a side of {side} um")
    x = plate.x0 + snap((plate.width - count * width - (count - 1) * space) / 2)
    slots = []
    for _ in range(count):
        slots.append((x, snap(x + width)))
        x = snap(x + width + space)
    return slots


def topvia2(cell, area):
    cut_array(cell, "TopVia2", area, RULES["topvia2_size"], RULES["topvia2_space"], RULES["topvia2_in_metal"])


def top_bus(cell, boxes, unit, span, bar, up):
    """TopVia2 on the top plates of one group's units in a column, and a TopMetal2 bus from them to the bar."""
    x0, x1 = span
    areas = []
    for box in boxes:
        area = Rect(x0, box.y0 + unit.top.y0, x1, box.y0 + unit.top.y1)
        topvia2(cell, area)
        areas.append(area)
    if up:
        rect(cell, "TopMetal2", Rect(x0, min(area.y0 for area in areas), x1, bar.y1))
    else:
        rect(cell, "TopMetal2", Rect(x0, bar.y0, x1, max(area.y1 for area in areas)))
    topvia2(cell, Rect(x0, bar.y0, x1, bar.y1))


def bottom_bus(cell, boxes, span, bar, up):
    """Via4 on a tab out of each bottom plate of one group's units in a column, and a Metal4 bus to the bar."""
    x0, x1 = span

    # Via4 must stay 0.81 um off the MIM (MIM.i), beyond the bottom plate's own 0.6 um margin
    reach = RULES["via4_to_mim"] + RULES["via_size"] + RULES["via_endcap"]
    start = RULES["via4_to_mim"] - RULES["via_endcap"]
    areas = []
    for box in boxes:
        if up:
            rect(cell, "Metal5", Rect(x0, box.y1, x1, box.y1 + reach))
            area = Rect(x0, box.y1 + start, x1, box.y1 + reach)
        else:
            rect(cell, "Metal5", Rect(x0, box.y0 - reach, x1, box.y0))
            area = Rect(x0, box.y0 - reach, x1, box.y0 - start)
        via(cell, area, 4)
        areas.append(area)
    if up:
        rect(cell, "Metal4", Rect(x0, min(area.y0 for area in areas), x1, bar.y1))
    else:
        rect(cell, "Metal4", Rect(x0, bar.y0, x1, max(area.y1 for area in areas)))
    via(cell, Rect(x0, bar.y0, x1, bar.y1), 4)


def bars(edge, direction, bottom_lanes, top_lanes, plate_inset):
    """Bars beyond one edge of the array: Metal5 for bottom plates nearest, then TopMetal1 for top plates.

    Each lane is a list of groups whose bars share one row.
    """
    found = {}
    offset = RULES["mim_in_metal5"] + BAR_SPACE
    for lane in bottom_lanes:
        for group in lane:
            found[("bottom", group)] = Rect(0, edge + direction * offset, 0, edge + direction * (offset + METAL5_BAR))
        offset += METAL5_BAR + BAR_SPACE
    offset = max(offset, RULES["tm1_space"] - plate_inset)
    for lane in top_lanes:
        for group in lane:
            found[("top", group)] = Rect(0, edge + direction * offset, 0, edge + direction * (offset + TOPMETAL1_BAR))
        offset += TOPMETAL1_BAR + RULES["tm1_space"]
    return found


def tie_dummies(cell, unit, here, there):
    """Join two neighbouring dummies' plates across the gap, and their top plates to their bottom plates."""
    if here.y0 == there.y0:
        gap = Rect(here.x1, here.y0 + unit.top.y0, there.x0, here.y0 + unit.top.y1)
        rect(cell, "Metal5", Rect(here.x1, here.y0 + unit.bottom.y0, there.x0, here.y0 + unit.bottom.y1))
        rect(cell, "TopMetal1", Rect(here.x0 + unit.top.x1, gap.y0, there.x0 + unit.top.x0, gap.y1))
        margins = ((gap.width - RULES["topvia1_size"]) / 2, RULES["topvia1_in_topmetal1"])
    else:
        gap = Rect(here.x0 + unit.top.x0, there.y1, here.x0 + unit.top.x1, here.y0)
        rect(cell, "Metal5", Rect(here.x0 + unit.bottom.x0, there.y1, here.x0 + unit.bottom.x1, here.y0))
        rect(cell, "TopMetal1", Rect(gap.x0, there.y0 + unit.top.y1, gap.x1, here.y0 + unit.top.y0))
        margins = (RULES["topvia1_in_topmetal1"], (gap.height - RULES["topvia1_size"]) / 2)
    cut_array(cell, "TopVia1", gap, RULES["topvia1_size"], RULES["topvia1_space"], *margins)


def overlap(first, second):
    """The common part of two rectangles, or None."""
    x0, y0 = max(first.x0, second.x0), max(first.y0, second.y0)
    x1, y1 = min(first.x1, second.x1), min(first.y1, second.y1)
    return Rect(x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None


def strip(axis, width, left, right, space, y0, y1):
    """A strip of the given width centred on the axis, kept space clear of the bars or buses on either side."""
    shape = Rect(snap(axis - width / 2), y0, snap(axis + width / 2), y1)
    if shape.x0 - left.x1 + 1e-9 < space or right.x0 - shape.x1 + 1e-9 < space:
        raise RuntimeError(f"no room for a {width:g} um shield between x = {left.x1:g} um and x = {right.x0:g} um")
    return shape


def shield(cell, unit, dummies, top_row, bottom_row, top_bars, bottom_bars):
    """Grounded shield on the vertical axis of a split array, between the halves' buses and bars.

    A TopMetal2 strip runs from the bottom dummy row up past the top-plate bars and is tied to the dummy top
    plates under it. A TopMetal1 strip between the top-plate bars and a Metal5 strip between the bottom-plate bars
    carry on the dummy rings' plates, and a Metal4 strip between the Metal4 buses rises from the Metal5 strip.
    """
    left_top, right_top = sorted(top_bars, key=lambda bar: bar.x0)
    left_bottom, right_bottom = sorted(bottom_bars, key=lambda bar: bar.x0)
    axis = (left_top.x1 + right_top.x0) / 2

    # The long strips are drawn at the minimum width, so that no wide-metal spacing or slit rule applies. The
    # TopMetal1 strip fills the space between the bars instead, because its edges must stay 0.6 um off the MIM.
    topmetal2 = strip(axis, RULES["tm2_width"], left_top, right_top, RULES["tm2_space"],
                      bottom_row.y0 + unit.top.y0, left_top.y1)
    topmetal1 = Rect(left_top.x1 + RULES["tm1_space"], top_row.y0 + unit.top.y0,
                     right_top.x0 - RULES["tm1_space"], left_top.y1)
    metal5 = strip(axis, METAL5_BAR, left_bottom, right_bottom, BAR_SPACE, left_bottom.y0,
                   bottom_row.y0 + unit.bottom.y1)
    metal4 = Rect(metal5.x0, metal5.y0, metal5.x1, top_row.y1)
    rect(cell, "TopMetal2", topmetal2)
    rect(cell, "TopMetal1", topmetal1)
    rect(cell, "Metal5", metal5)
    rect(cell, "Metal4", metal4)
    via(cell, Rect(metal4.x0, left_bottom.y0, metal4.x1, left_bottom.y1), 4)

    # TopVia2 to the TopMetal1 strip, to the bottom dummy row, whose plates are joined, and to any inner dummy
    ties = [Rect(topmetal2.x0, left_top.y0, topmetal2.x1, left_top.y1),
            Rect(topmetal2.x0, bottom_row.y0 + unit.top.y0, topmetal2.x1, bottom_row.y0 + unit.top.y1)]
    room = RULES["topvia2_size"] + 2 * RULES["topvia2_in_metal"]
    for box in dummies:
        area = overlap(topmetal2, unit.top.moved(box.x0, box.y0))
        if area and box.y0 > bottom_row.y0 and area.width + 1e-9 >= room:
            ties.append(area)
    for area in ties:
        topvia2(cell, area)


def mim_array(layout, params: MimParams, name=None):
    """Units on a regular grid inside the dummy rings, with the first assignment row on top.

    Groups in even places take their top plates up and their bottom plates down, and the others the other way, so
    an assignment that a half turn maps onto the other group gets two wirings that are turned copies. In a split
    array both halves take their top plates up and their bottom plates down, on bars that share a row on either
    side of a grounded shield, so the two wirings are mirror images.
    """
    name = name or "mim_array_core"
    cell = layout.create_cell(name)
    unit = mim_unit(layout, params.unit_side)
    side = params.unit_side
    pitch = snap(side + GAP)
    border = params.dummy_rings
    rows = params.rows + 2 * border
    columns = params.columns + 2 * border
    groups = params.groups

    def mim(row, column):
        x = snap(column * pitch)
        y = snap((rows - 1 - row) * pitch)
        return Rect(x, y, snap(x + side), snap(y + side))

    def group_at(row, column):
        active_row = row - border
        active_column = column - border
        if 0 <= active_row < params.rows and 0 <= active_column < params.columns:
            group = params.assignment[active_row][active_column]
            return None if group == DUMMY else group
        return None

    for row in range(rows):
        for column in range(columns):
            box = mim(row, column)
            place(cell, unit.cell, box.x0 + unit.origin[0], box.y0 + unit.origin[1])

    inset = min(unit.top.y0, side - unit.top.y1)
    if params.split:
        top_up = groups
        bottom_up = []
        bar_rows = bars(mim(0, 0).y1, 1, [], [groups], inset)
        bar_rows.update(bars(0.0, -1, [groups], [], inset))
    else:
        top_up = groups[0::2]
        bottom_up = groups[1::2]
        bar_rows = bars(mim(0, 0).y1, 1, [[group] for group in bottom_up], [[group] for group in top_up], inset)
        bar_rows.update(bars(0.0, -1, [[group] for group in top_up], [[group] for group in bottom_up], inset))

    # a group's Metal4 bus runs under another group's TopMetal2 bus, away from its own. The first group of a split
    # array is its left half, so the TopMetal2 buses of both halves keep to the side away from the shield.
    slots = bus_slots(unit, side, len(groups))
    spans = {}
    for index, group in enumerate(groups):
        middle = sum(slots[len(groups) - 1 - index]) / 2
        tab = (snap(middle - TAB_W / 2), snap(middle + TAB_W / 2))
        for column in range(columns):
            boxes = [mim(row, column) for row in range(rows) if group_at(row, column) == group]
            if not boxes:
                continue
            x = snap(column * pitch)
            top_span = (x + slots[index][0], x + slots[index][1])
            bottom_span = (x + tab[0], x + tab[1])
            top_bus(cell, boxes, unit, top_span, bar_rows[("top", group)], group in top_up)
            bottom_bus(cell, boxes, bottom_span, bar_rows[("bottom", group)], group in bottom_up)
            spans.setdefault(("top", group), []).extend(top_span)
            spans.setdefault(("bottom", group), []).extend(bottom_span)

    ports = {}
    for group in groups:
        for plates, metal, port in (("top", "TopMetal1", params.top_port(group)),
                                    ("bottom", "Metal5", params.bottom_port(group))):
            row = bar_rows[(plates, group)]
            bar = Rect(min(spans[(plates, group)]), row.y0, max(spans[(plates, group)]), row.y1)
            rect(cell, metal, bar)
            ports[port] = (metal, bar)

    dummies = {(row, column) for row in range(rows) for column in range(columns) if group_at(row, column) is None}
    for row, column in sorted(dummies):
        for neighbour in ((row, column + 1), (row + 1, column)):
            if neighbour in dummies:
                tie_dummies(cell, unit, mim(row, column), mim(*neighbour))
    if params.split:
        shield(cell, unit, [mim(row, column) for row, column in sorted(dummies)], mim(0, 0), mim(rows - 1, 0),
               [ports[params.top_port(group)][1] for group in groups],
               [ports[params.bottom_port(group)][1] for group in groups])
    if border:
        corner = mim(0, 0)
        ports["vss"] = ("Metal5", unit.bottom.moved(corner.x0, corner.y0))
    return Block(cell, ports)
