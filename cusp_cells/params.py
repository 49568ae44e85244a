from dataclasses import dataclass

from .kit import RULES, on_grid

DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
}


class SizeError(ValueError):
    pass


def check_device(device):
    if device not in DEVICES:
        raise SizeError(f"device '{device}' is not one of {', '.join(DEVICES)}")


def check_finger(finger_w):
    if finger_w < RULES["finger_min"]:
        raise SizeError(f"finger width {finger_w} um is under the kit minimum of {RULES['finger_min']} um")

    # The PCell draws no contacts on a narrow finger that is off the 10 nm grid.
    if finger_w < RULES["finger_pcell_safe"] and not on_grid(finger_w, 0.01):
        raise SizeError(f"finger width {finger_w} um is under 0.3 um and not a multiple of 10 nm")
    if not on_grid(finger_w):
        raise SizeError(f"finger width {finger_w} um is off the 5 nm grid")


def check_length(length):
    if length < RULES["length_min"]:
        raise SizeError(f"length {length} um is under the kit minimum of {RULES['length_min']} um")
    if not on_grid(length):
        raise SizeError(f"length {length} um is off the 5 nm grid")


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
        if self.fingers_per_side <= 0:
            raise SizeError(f"fingers per side must be positive, not {self.fingers_per_side}")

        # Each side is split into four equal units (ABBA over BAAB).
        if self.fingers_per_side % 4:
            raise SizeError(
                f"fingers per side {self.fingers_per_side} do not split into four equal units, "
                "so the two sides cannot share a centroid"
            )
        if self.dummies_per_end < 0:
            raise SizeError(f"dummies per end cannot be negative ({self.dummies_per_end})")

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
class RingParams:
    kind: str
    width: float = 1.0
    contact_rows: int = 2

    def __post_init__(self):
        if self.kind not in ("p", "n"):
            raise SizeError(f"ring kind '{self.kind}' is neither 'p' (on VSS) nor 'n' (in NWell on VDD)")
        if self.contact_rows < 1:
            raise SizeError("a guard ring needs at least one contact row")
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

    def __post_init__(self):
        check_device(self.device)
        check_finger(self.finger_w)
        check_length(self.length)
        if len(self.ratios) < 2:
            raise SizeError("a mirror needs a reference and at least one output")
        for ratio in self.ratios:
            if not isinstance(ratio, int) or ratio <= 0:
                raise SizeError(f"ratio {ratio!r} is not a positive whole number")
        if self.dummies_per_end < 0:
            raise SizeError(f"dummies per end cannot be negative ({self.dummies_per_end})")

    @property
    def model(self):
        return DEVICES[self.device]

    @property
    def groups(self):
        return ["ref"] + [f"out{index}" for index in range(1, len(self.ratios))]

    def fingers(self, group):
        """Fingers of one group: two units of two fingers for each step of its ratio."""
        return 4 * self.ratios[self.groups.index(group)]

    def width(self, group):
        return round(self.finger_w * self.fingers(group), 4)
