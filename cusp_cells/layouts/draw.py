import math
from dataclasses import dataclass, field

import klayout.db as db

from ..kit import LAYERS, RULES, pcell_library

DBU = 0.001
DRAWN_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3")
GRID_UNITS = round(RULES["grid"] / DBU)


def nm(value):
    """um to database units on the 5 nm grid, with a value halfway between grid points taken up."""
    # Halves always go up, never to the even neighbour, so a shape and a label drawn at the same offset from a
    # placed origin land on the same grid point. The tolerance keeps float error from deciding a half.
    return math.floor(value / RULES["grid"] + 0.5 + 1e-6) * GRID_UNITS


def snap(value):
    return nm(value) * DBU


def um(value):
    return value * DBU


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x0 > self.x1:
            self.x0, self.x1 = self.x1, self.x0
        if self.y0 > self.y1:
            self.y0, self.y1 = self.y1, self.y0

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def box(self):
        return db.Box(nm(self.x0), nm(self.y0), nm(self.x1), nm(self.y1))

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def rotated(self):
        """Turned by 180 degrees about the origin."""
        return Rect(-self.x1, -self.y1, -self.x0, -self.y0)

    @classmethod
    def from_box(cls, box):
        return cls(um(box.left), um(box.bottom), um(box.right), um(box.top))


@dataclass
class Block:
    """A drawn cell and where its ports can be labelled."""

    cell: db.Cell
    ports: dict = field(default_factory=dict)

    def bbox(self):
        return Rect.from_box(self.cell.bbox())


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, shape):
    cell.shapes(layer(cell.layout(), name)).insert(shape.box())


def region(cell, name, recursive=True):
    index = layer(cell.layout(), name)
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def pcell(layout, name, **params):
    library = pcell_library()
    values = {key: (f"{value}u" if isinstance(value, float) else str(value)) for key, value in params.items()}
    cell = layout.create_cell(name, library.name(), values)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} could not be drawn with {values}")
    return cell


def place(parent, child, x=0.0, y=0.0, rotate=False):
    trans = db.Trans(2 if rotate else 0, False, nm(x), nm(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


def cut_array(cell, cut, area, size, space, margin_x, margin_y=None):
    """Fill area with square cuts kept margin inside it; returns the count."""
    margin_y = margin_x if margin_y is None else margin_y
    pitch = size + space
    usable_x = area.width - 2 * margin_x
    usable_y = area.height - 2 * margin_y
    if usable_x + 1e-9 < size or usable_y + 1e-9 < size:
        raise ValueError(f"{cut} cannot fit in a {area.width:.3f} x {area.height:.3f} um area")
    columns = int(math.floor((usable_x - size) / pitch + 1e-9)) + 1
    rows = int(math.floor((usable_y - size) / pitch + 1e-9)) + 1
    x0 = snap(area.cx - ((columns - 1) * pitch + size) / 2)
    y0 = snap(area.cy - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, cut, Rect(x, y, x + size, y + size))
    return columns * rows


def via(cell, area, lower, margin_x=None, margin_y=None):
    """Cuts from Metal<lower> to Metal<lower+1> over area, with both metals drawn."""
    margin_x = RULES["via_endcap"] if margin_x is None else margin_x
    margin_y = RULES["via_endcap"] if margin_y is None else margin_y
    cut = f"Via{lower}"
    rect(cell, f"Metal{lower}", area)
    rect(cell, f"Metal{lower + 1}", area)
    return cut_array(cell, cut, area, RULES["via_size"], RULES["via_space_array"], margin_x, margin_y)


def contacts(cell, area, margin):
    """Contacts over area, kept margin inside it."""
    size = RULES["cont_size"]
    return cut_array(cell, "Cont", area, size, RULES["cont_space_array"], margin)


def label(cell, name, metal, area):
    """Pin shape and text for a port, on metal in this cell."""
    rect(cell, f"{metal}.pin", area)
    text = db.Text(name, db.Trans(nm(area.cx), nm(area.cy)))
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(text)


def drawn_bbox(cell):
    """Bounding box of what a cell draws on the device and lower wiring layers, in um."""
    layout = cell.layout()
    box = None
    for name in DRAWN_LAYERS:
        part = cell.bbox(layer(layout, name))
        if part.empty():
            continue
        box = part if box is None else box + part
    return Rect.from_box(box)
