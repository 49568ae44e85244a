import math
import re
from dataclasses import dataclass
from numbers import Integral, Real

from .kit import RULES, on_grid

DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
}


# Generator maxima. Each was drawn at its limit and is clean in the kit's DRC. A PMOS pair with 20 um fingers
# breaks the latch-up rule LU.a, and a MiM unit of 75 um needs TopMetal2 buses wider than the 30 um that need
# no slits.
FINGER_MAX = 16.0
LENGTH_MAX = 10.0
FINGERS_MAX = 64
DUMMIES_MAX = 8
OUTPUTS_MAX = 8
RATIO_MAX = 8
MIM_SIDE_MAX = 50.0
MIM_GAP = 2.1
ARRAY_MAX = 16
RING_WIDTH_MAX = 5.0

# the kit's recommended total MIM area of a chip (MIM.gR), in um2
MIM_AREA_MAX = 174800.0


class SizeError(ValueError):
    pass


def check_number(value, field):
    """A finite real number; bool is refused although Python counts it as one."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise SizeError(f"{field} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SizeError(f"{field} must be finite, not {value!r}")


def check_whole(value, field):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise SizeError(f"{field} must be a whole number, not {value!r}")


def check_device(device):
    if not isinstance(device, str) or device not in DEVICES:
        raise SizeError(f"device {device!r} is not one of {', '.join(DEVICES)}")


def check_finger(finger_w):
    check_number(finger_w, "finger_w")
    if finger_w > FINGER_MAX:
        raise SizeError(f"finger width {finger_w} um is over the generator maximum of {FINGER_MAX:g} um")
    if finger_w < RULES["finger_min"]:
        raise SizeError(f"finger width {finger_w} um is under the kit minimum of {RULES['finger_min']} um")

    # The PCell draws no contacts on a narrow finger that is off the 10 nm grid.
    if finger_w < RULES["finger_pcell_safe"] and not on_grid(finger_w, 0.01):
        raise SizeError(f"finger width {finger_w} um is under 0.3 um and not a multiple of 10 nm")
    if not on_grid(finger_w):
        raise SizeError(f"finger width {finger_w} um is off the 5 nm grid")


def check_length(length):
    check_number(length, "length")
    if length > LENGTH_MAX:
        raise SizeError(f"length {length} um is over the generator maximum of {LENGTH_MAX:g} um")
    if length < RULES["length_min"]:
        raise SizeError(f"length {length} um is under the kit minimum of {RULES['length_min']} um")
    if not on_grid(length):
        raise SizeError(f"length {length} um is off the 5 nm grid")


def check_units(fingers, what, sharers):
    check_whole(fingers, what)
    if fingers <= 0:
        raise SizeError(f"{what} must be positive, not {fingers}")
    if fingers > FINGERS_MAX:
        raise SizeError(f"{what} {fingers} are over the generator maximum of {FINGERS_MAX}")
    if fingers % 4:
        raise SizeError(f"{what} {fingers} do not split into four equal units, so {sharers} cannot share a centroid")


def check_dummies(count):
    check_whole(count, "dummies_per_end")
    if count < 0:
        raise SizeError(f"dummies per end cannot be negative ({count})")
    if count > DUMMIES_MAX:
        raise SizeError(f"{count} dummies per end are over the generator maximum of {DUMMIES_MAX}")


@dataclass(frozen=True)
class PairParams:
    """Common-centroid pair, shared by the schematic and the layout generator."""

    device: str
    finger_w: float
    length: float
    fingers_per_side: int
    dummies_per_end: int = 1

    def __post_init__(self):
        check_device(self.device)
        check_finger(self.finger_w)
        check_length(self.length)
        check_units(self.fingers_per_side, "fingers_per_side", "the two sides")
        check_dummies(self.dummies_per_end)

    @property
    def model(self):
        return DEVICES[self.device]

    @property
    def unit_fingers(self):
        return self.fingers_per_side // 4

    @property
    def width(self):
        """Total width of one side in um."""
        return round(self.finger_w * self.fingers_per_side, 4)


@dataclass(frozen=True)
class QuadParams:
    """NMOS switching quad; every switch is split into four equal units, two in each row."""

    finger_w: float
    length: float
    fingers_per_switch: int
    dummies_per_end: int = 1

    def __post_init__(self):
        check_finger(self.finger_w)
        check_length(self.length)
        check_units(self.fingers_per_switch, "fingers_per_switch", "the switches")
        check_dummies(self.dummies_per_end)

    @property
    def unit_fingers(self):
        return self.fingers_per_switch // 4

    @property
    def width(self):
        """Total width of one switch in um."""
        return round(self.finger_w * self.fingers_per_switch, 4)


@dataclass(frozen=True)
class RingParams:
    kind: str
    width: float = 1.0
    contact_rows: int = 2

    def __post_init__(self):
        if not isinstance(self.kind, str) or self.kind not in ("p", "n"):
            raise SizeError(f"ring kind {self.kind!r} is neither 'p' (on VSS) nor 'n' (in NWell on VDD)")
        check_number(self.width, "width")
        check_whole(self.contact_rows, "contact_rows")
        if self.contact_rows < 1:
            raise SizeError("a guard ring needs at least one contact row")
        if self.width > RING_WIDTH_MAX:
            raise SizeError(f"ring width {self.width} um is over the generator maximum of {RING_WIDTH_MAX:g} um")
        pitch = RULES["cont_size"] + RULES["cont_space_array"]
        needed = self.contact_rows * pitch - RULES["cont_space_array"] + 2 * RULES["cont_in_activ"]
        if self.width + 1e-9 < needed:
            raise SizeError(f"ring width {self.width} um holds fewer than {self.contact_rows} contact rows")
        if not on_grid(self.width):
            raise SizeError(f"ring width {self.width} um is off the 5 nm grid")

    @property
    def supply(self):
        return "vss" if self.kind == "p" else "vdd"


@dataclass(frozen=True)
class MirrorParams:
    """Cascode-free mirror with its sources on the rail; ratios[0] is the diode-connected reference."""

    device: str
    finger_w: float
    length: float
    ratios: tuple
    dummies_per_end: int = 1
    unit_fingers: int = 2

    def __post_init__(self):
        check_device(self.device)
        check_finger(self.finger_w)
        check_length(self.length)
        if type(self.unit_fingers) is not int or self.unit_fingers not in (1, 2):
            raise SizeError(f"a mirror unit has one finger or two fingers about a shared drain, "
                            f"not {self.unit_fingers!r}")
        if not isinstance(self.ratios, (tuple, list)):
            raise SizeError(f"ratios must be a tuple of whole numbers, not {self.ratios!r}")
        if len(self.ratios) < 2:
            raise SizeError("a mirror needs a reference and at least one output")
        if len(self.ratios) > OUTPUTS_MAX + 1:
            raise SizeError(f"{len(self.ratios) - 1} outputs are over the generator maximum of {OUTPUTS_MAX}")
        for ratio in self.ratios:
            if isinstance(ratio, bool) or not isinstance(ratio, Integral) or ratio <= 0:
                raise SizeError(f"ratio {ratio!r} is not a positive whole number")
            if ratio > RATIO_MAX:
                raise SizeError(f"ratio {ratio} is over the generator maximum of {RATIO_MAX}")
        check_dummies(self.dummies_per_end)

    @property
    def model(self):
        return DEVICES[self.device]

    @property
    def groups(self):
        return ["ref"] + [f"out{index}" for index in range(1, len(self.ratios))]

    def fingers(self, group):
        """Fingers of one group: two units, one either side of the middle, for each step of its ratio."""
        return 2 * self.unit_fingers * self.ratios[self.groups.index(group)]

    def width(self, group):
        return round(self.finger_w * self.fingers(group), 4)


PORT_NAME = re.compile(r"[a-z][a-z0-9_]*")


def check_mim_side(side):
    check_number(side, "unit_side")
    if side < RULES["mim_side_min"]:
        raise SizeError(f"unit side {side} um is under the kit minimum of {RULES['mim_side_min']} um")
    if side > RULES["mim_side_max"]:
        raise SizeError(f"unit side {side} um is over the kit maximum of {RULES['mim_side_max']} um")
    if side > MIM_SIDE_MAX:
        raise SizeError(f"unit side {side} um is over the generator maximum of {MIM_SIDE_MAX:g} um")
    if not on_grid(side):
        raise SizeError(f"unit side {side} um is off the 5 nm grid")


def top_plate_width(side):
    """Width of the TopMetal1 plate that the kit's cmim PCell draws over its rows of Vmim cuts."""
    spare = RULES["vmim_pitch"] - RULES["vmim_size"]
    cuts = int((side - 2 * RULES["vmim_in_mim"] + spare) / RULES["vmim_pitch"] + 1e-9)
    return round(cuts * RULES["vmim_pitch"], 4)


def bus_span(side, space):
    """Width over a column that its TopMetal2 buses may take when they keep space from the next column's.

    A plate can be wider than its unit (6.30 um over a unit of 6.18 um), so buses spread over the whole plate
    would come closer than the TopMetal2 space to those of the next column.
    """
    return min(top_plate_width(side), round(side + MIM_GAP - space, 4))


def topvia2_across(width):
    """TopVia2 cuts that fit across a TopMetal2 bus of the given width."""
    pitch = RULES["topvia2_size"] + RULES["topvia2_space"]
    return int((width - 2 * RULES["topvia2_in_metal"] + RULES["topvia2_space"]) / pitch + 1e-9)


def top_buses(side, count):
    """Width and space of the TopMetal2 buses of count groups over a column of units of the given side.

    TopMetal2 keeps 5 um from a line wider than 5 um over a parallel run of more than 50 um (TM2.bR), and a
    column of buses runs in parallel over the whole column. So the buses are either no wider than 5 um, at the
    2 um space from each other and from the next column's, or wider at 5 um. Wide buses are taken only where they
    hold more TopVia2 cuts across than 5 um ones, as on 50 um units; the width between the cuts adds little.
    """
    def fit(space):
        width = (bus_span(side, space) - (count - 1) * space) / count
        return round(math.floor(width / RULES["grid"] + 1e-6) * RULES["grid"], 4)

    narrow = min(fit(RULES["tm2_space"]), RULES["tm2_wide_width"])
    wide = fit(RULES["tm2_wide_space"])
    if wide > RULES["tm2_wide_width"] and topvia2_across(wide) > topvia2_across(narrow):
        return wide, RULES["tm2_wide_space"]
    return narrow, RULES["tm2_space"]


DUMMY = "."


@dataclass(frozen=True)
class MimParams:
    """MiM array: assignment[row][column] names the group of each unit, or "." for a dummy, first row on top.

    Every group is common-centroid, or else the array is split: two groups apart on either side of the vertical
    axis, each the mirror image of the other, with a grounded shield between them.
    """

    unit_side: float
    rows: int
    columns: int
    assignment: tuple
    dummy_rings: int = 1

    def __post_init__(self):
        check_mim_side(self.unit_side)
        check_whole(self.rows, "rows")
        check_whole(self.columns, "columns")
        check_whole(self.dummy_rings, "dummy_rings")
        if self.rows < 1 or self.columns < 1:
            raise SizeError(f"an array of {self.rows} x {self.columns} units holds no unit")
        if self.rows > ARRAY_MAX or self.columns > ARRAY_MAX:
            raise SizeError(f"an array of {self.rows} x {self.columns} units is over the generator maximum of "
                            f"{ARRAY_MAX} rows and {ARRAY_MAX} columns")
        try:
            object.__setattr__(self, "assignment", tuple(tuple(row) for row in self.assignment))
        except TypeError:
            raise SizeError(f"the assignment must be rows of group names, not {self.assignment!r}") from None
        widths = sorted({len(row) for row in self.assignment})
        if len(self.assignment) != self.rows or widths != [self.columns]:
            shape = f"{len(self.assignment)} x {'/'.join(map(str, widths)) or 0}"
            raise SizeError(f"the assignment matrix is {shape}, not {self.rows} x {self.columns}")
        for group in self.groups:
            if not isinstance(group, str) or not PORT_NAME.fullmatch(group):
                raise SizeError(f"group name {group!r} is not a valid port name "
                                f"(lower case letters, digits and _, starting with a letter) or {DUMMY!r} for a dummy")
        if len(self.groups) < 2:
            raise SizeError(f"an array needs at least two groups, not {len(self.groups)}")
        if self.dummy_rings < 0:
            raise SizeError(f"dummy rings cannot be negative ({self.dummy_rings})")
        area = (self.rows + 2 * self.dummy_rings) * (self.columns + 2 * self.dummy_rings) * self.unit_side ** 2
        if area > MIM_AREA_MAX:
            raise SizeError(f"the array holds {area:g} um2 of MIM with its dummies, over the kit's recommended "
                            f"total of {MIM_AREA_MAX:g} um2 for a chip")

        off_centre = [group for group in self.groups if not self.centred(group)]
        reason = self.split_fault() if off_centre else None
        if reason:
            rows, columns = zip(*self.places(off_centre[0]))
            raise SizeError(
                f"group '{off_centre[0]}' is not common-centroid: its centroid is at row {sum(rows) / len(rows):g}, "
                f"column {sum(columns) / len(columns):g}, not at the array centre "
                f"({(self.rows - 1) / 2:g}, {(self.columns - 1) / 2:g}), and the array is not split into mirrored "
                f"halves either, because {reason}"
            )

        # The dummy ring carries vss to the inner dummies and to the shield of a split array.
        if self.dummy_rings == 0 and self.places(DUMMY):
            raise SizeError("dummy units inside the array need a dummy ring to tie them to vss")
        for row, column in self.places(DUMMY):
            if (row, column) not in self.joined_dummies():
                raise SizeError(f"the dummy at row {row}, column {column} is not joined to the dummy ring "
                                "through neighbouring dummies")
        if self.dummy_rings == 0 and off_centre:
            raise SizeError("a split array needs a dummy ring to tie its shield to vss")

        # Every group's top plates are taken up to a TopMetal2 bus of its own over every column.
        count = len(self.groups)
        if top_buses(self.unit_side, count)[0] + 1e-9 < RULES["tm2_width"]:
            plate = bus_span(self.unit_side, RULES["tm2_space"])
            raise SizeError(
                f"unit side {self.unit_side} um leaves {plate:g} um of top plate for buses, too narrow for {count} "
                f"TopMetal2 buses of {RULES['tm2_width']:g} um at {RULES['tm2_space']:g} um spacing"
            )

    def centred(self, group):
        """Whether the group's centroid is the centre of the array, on doubled sums so that it stays exact."""
        places = self.places(group)
        return (2 * sum(row for row, _ in places) == len(places) * (self.rows - 1)
                and 2 * sum(column for _, column in places) == len(places) * (self.columns - 1))

    @property
    def split(self):
        """Two groups apart and mirrored about the vertical axis, rather than common-centroid."""
        return not all(self.centred(group) for group in self.groups)

    def split_fault(self):
        """Why the array is not two groups apart and mirrored about the vertical axis, or None if it is."""
        if len(self.groups) != 2:
            return f"it holds {len(self.groups)} groups, not two"
        for group in self.groups:
            sides = {(2 * column > self.columns - 1) - (2 * column < self.columns - 1)
                     for _, column in self.places(group)}
            if 0 in sides:
                return f"group '{group}' has units on the vertical axis"
            if len(sides) > 1:
                return f"group '{group}' has units on both sides of the vertical axis"
        first, second = self.groups
        image = {first: second, second: first, DUMMY: DUMMY}
        for row, names in enumerate(self.assignment):
            for column, name in enumerate(names):
                mirror = self.columns - 1 - column
                if names[mirror] != image[name]:
                    return (f"row {row}, column {column} holds '{name}' and its mirror image at column {mirror} "
                            f"holds '{names[mirror]}', not '{image[name]}'")
        return None

    def joined_dummies(self):
        """Dummies that reach the dummy ring through dummies beside them in a row or a column."""
        dummies = set(self.places(DUMMY))
        found = {(row, column) for row, column in dummies
                 if row in (0, self.rows - 1) or column in (0, self.columns - 1)}
        reached = list(found)
        while reached:
            row, column = reached.pop()
            for neighbour in ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)):
                if neighbour in dummies and neighbour not in found:
                    found.add(neighbour)
                    reached.append(neighbour)
        return found

    @property
    def groups(self):
        """Group names in the order in which they first appear, row by row."""
        return list(dict.fromkeys(group for row in self.assignment for group in row if group != DUMMY))

    def places(self, group):
        return [(row, column) for row, names in enumerate(self.assignment) for column, name in enumerate(names)
                if name == group]

    def units(self, group):
        return len(self.places(group))

    @staticmethod
    def top_port(group):
        return f"t{group}"

    @staticmethod
    def bottom_port(group):
        return f"b{group}"

    @property
    def ports(self):
        ports = [self.top_port(group) for group in self.groups] + [self.bottom_port(group) for group in self.groups]
        return ports + (["vss"] if self.dummy_rings else [])
