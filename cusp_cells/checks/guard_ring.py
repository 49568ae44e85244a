import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit import LAYERS

RING_FOR = {"NMOS": "p", "PMOS": "n"}
SUPPLY = {"p": "vss", "n": "vdd"}
ARTICLE = {"p": "a", "n": "an"}
CHAIN = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2")
LABEL_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
GAP_SEARCH_UM = 5.0


class CheckError(Exception):
    pass


@dataclass
class Ring:
    polygon: db.Polygon
    region: db.Region
    holes: db.Region
    kind: str
    contacted: bool = False
    metal_holes: db.Region = None
    tie_fault: str = None


@dataclass
class Report:
    path: str
    findings: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)
    error: str = None

    @property
    def passed(self):
        return not self.findings

    def summary(self):
        if self.error:
            return f"FAIL {self.path}: the check could not run"
        if self.findings:
            count = len(self.findings)
            return f"FAIL {self.path}: {count} finding{'s' if count != 1 else ''}"
        parts = []
        for kind, count in self.devices.items():
            ring = RING_FOR[kind]
            place = f"region in {ARTICLE[ring]} {ring} ring" if count == 1 else f"regions in {ring} rings"
            parts.append(f"{count} {kind} {place} tied to {SUPPLY[ring]}")
        return f"PASS {self.path}: {', '.join(parts)}"


def _number(value):
    return f"{round(value, 4) + 0.0:g}"


class Drawing:
    def __init__(self, path):
        self.path = Path(path)
        self.layout, self.top = self._read()
        self.dbu = self.layout.dbu
        self.layers = {name: self._region(name) for name in
                       ("Activ", "GatPoly", "NWell", "pSD") + CHAIN}

    def _read(self):
        if not self.path.exists():
            raise CheckError("file not found")
        if not self.path.is_file():
            raise CheckError("not a regular file")
        layout = db.Layout()
        try:
            layout.read(str(self.path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0].split(" in Layout.read")[0]
            raise CheckError(f"cannot be read as a layout ({reason})")

        # a file may hold unplaced cells besides the design, so several top cells are settled by the file's name
        tops = list(layout.top_cells())
        if not tops:
            raise CheckError("the layout has no top cell")
        if len(tops) > 1:
            named = [cell for cell in tops if cell.name == self.path.stem]
            if not named:
                names = ", ".join(sorted(cell.name for cell in tops))
                raise CheckError(f"{len(tops)} top cells ({names}) and none named {self.path.stem}")
            tops = named
        return layout, tops[0]

    def _region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self, metal, text):
        index = self.layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is None:
            return db.Texts()
        return db.Texts(self.top.shapes(index)).with_text(text, False)

    def point(self, box):
        x = (box.left + box.right) / 2 * self.dbu
        y = (box.bottom + box.top) / 2 * self.dbu
        return f"({_number(x)}, {_number(y)}) um"

    def box(self, box):
        corners = (box.left, box.bottom, box.right, box.top)
        x0, y0, x1, y1 = (_number(value * self.dbu) for value in corners)
        return f"({x0}, {y0}; {x1}, {y1}) um"


def _holes(region):
    """The areas enclosed by the polygons of region."""
    holes = db.Region()
    for polygon in region.merged().each():
        if polygon.holes():
            hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
            holes += hull - db.Region(polygon)
    return holes.merged()


def _encloses(holes, device):
    return not device.inside(holes).is_empty()


class GuardRingCheck:
    def __init__(self, path):
        self.drawing = Drawing(path)
        layers = self.drawing.layers
        self.gates = layers["Activ"] & layers["GatPoly"]

        # a tap that abuts a device's Activ merges into that device region, so the device then reads as unringed.
        self.devices = layers["Activ"].interacting(self.gates)
        self.taps = layers["Activ"].not_interacting(self.gates)
        self.rings = [self._ring(polygon) for polygon in self.taps.each() if polygon.holes()]

    def _ring(self, polygon):
        layers = self.drawing.layers
        region = db.Region(polygon)
        in_psd = (region - layers["pSD"]).is_empty()
        in_nwell = (region - layers["NWell"]).is_empty()
        kind = None
        if in_psd and (region & layers["NWell"]).is_empty():
            kind = "p"
        elif in_nwell and (region & layers["pSD"]).is_empty():
            kind = "n"
        ring = Ring(polygon, region, _holes(region), kind)
        if kind:
            ring.contacted = not (layers["Cont"] & region).is_empty()
            ring.metal_holes = _holes(layers["Metal1"] & region)
            ring.tie_fault = self._tie(ring)
        return ring

    def _kind(self, device):
        gates = self.gates & device
        nwell = self.drawing.layers["NWell"]
        inside = gates.inside(nwell).count()
        outside = gates.outside(nwell).count()
        if inside == gates.count():
            return "PMOS"
        if outside == gates.count():
            return "NMOS"
        return None

    def _net(self, ring):
        layers = self.drawing.layers
        reached = {name: db.Region() for name in CHAIN}
        reached["Cont"] = layers["Cont"].interacting(ring.region)

        # flood up and down the stack until no new shape joins
        size = -1
        while size != sum(region.count() for region in reached.values()):
            size = sum(region.count() for region in reached.values())
            for lower, upper in zip(CHAIN, CHAIN[1:]):
                reached[upper] = layers[upper].interacting(reached[lower] + reached[upper])
                reached[lower] = layers[lower].interacting(reached[upper] + reached[lower])
        return reached

    def _tie(self, ring):
        """None when ring reaches its supply label, else the reason it does not."""
        supply = SUPPLY[ring.kind]
        reached = self._net(ring)
        placed = []
        for metal in LABEL_METALS:
            labels = self.drawing.labels(metal, supply)
            if not labels.interacting(reached[metal]).is_empty():
                return None
            placed += [f"{metal} at {self.drawing.point(text.bbox())}" for text in labels.each()]
        if not placed:
            return f"no {supply} label in the top cell"
        return f"{supply} label on {', '.join(placed)} is on metal not connected to the ring"

    def _ring_faults(self, ring, device):
        where = f"{ring.kind} ring at {self.drawing.box(ring.polygon.bbox())}"
        faults = []
        if not ring.contacted:
            faults.append(f"{where} has no Cont cuts")
        if not _encloses(ring.metal_holes, device):
            faults.append(f"Metal1 over the {where} is not a closed loop around the device")
        if ring.tie_fault:
            faults.append(f"{where} is not tied to {SUPPLY[ring.kind]} ({ring.tie_fault})")
        return faults

    def _open_loop(self, device):
        """The first ungated tap shape without a hole that flanks device on two or more sides."""
        box = device.bbox()
        for polygon in self.taps.each():
            if polygon.holes():
                continue
            tap = db.Region(polygon)
            outer = polygon.bbox()
            sides = []
            if outer.left < box.left:
                sides.append(db.Box(outer.left, box.bottom, box.left, box.top))
            if outer.right > box.right:
                sides.append(db.Box(box.right, box.bottom, outer.right, box.top))
            if outer.bottom < box.bottom:
                sides.append(db.Box(box.left, outer.bottom, box.right, box.bottom))
            if outer.top > box.top:
                sides.append(db.Box(box.left, box.top, box.right, outer.top))
            flanked = sum(1 for side in sides if not (tap & db.Region(side)).is_empty())
            if flanked >= 2:
                return polygon
        return None

    def _gap(self, polygon, device):
        """Where the tap shape must be joined to enclose device, found by closing it step by step."""
        tap = db.Region(polygon)

        # closing with sharp corners leaves Manhattan shapes alone except for slits under twice the step,
        # so the largest piece it adds is the gap.
        step = 3
        while step * self.drawing.dbu <= GAP_SEARCH_UM:
            closed = tap.sized(step).sized(-step)
            if _encloses(_holes(closed), device):
                pieces = sorted((closed - tap).each(), key=lambda piece: -piece.area())
                return pieces[0].bbox() if pieces else None
            step *= 2
        return None

    def _device_findings(self, device):
        drawing = self.drawing
        kind = self._kind(device)
        where = drawing.point(device.bbox())
        if kind is None:
            return None, [f"MOS at {where}: its gates straddle the NWell edge, so it is neither NMOS nor PMOS"]
        wanted = RING_FOR[kind]
        supply = SUPPLY[wanted]
        enclosing = sorted((ring for ring in self.rings if _encloses(ring.holes, device)),
                           key=lambda ring: ring.polygon.area())

        # no closed ring
        if not enclosing:
            loop = self._open_loop(device)
            if loop is None:
                return kind, [f"{kind} at {where}: guard ring missing, "
                              f"no closed tap ring encloses it (needs {ARTICLE[wanted]} {wanted} ring on {supply})"]
            gap = self._gap(loop, device)
            near = f", gap at {drawing.point(gap)}" if gap else ""
            return kind, [f"{kind} at {where}: the tap ring around it is open, "
                          f"its Activ at {drawing.box(loop.bbox())} has no hole{near}"]

        # closed rings of the other type only
        right = [ring for ring in enclosing if ring.kind == wanted]
        if not right:
            ring = enclosing[0]
            if ring.kind is None:
                found = (f"a tap ring at {drawing.box(ring.polygon.bbox())} that is neither a p ring "
                         "(pSD over it, outside NWell) nor an n ring (in NWell, no pSD)")
            else:
                found = f"{ARTICLE[ring.kind]} {ring.kind} ring at {drawing.box(ring.polygon.bbox())}"
            return kind, [f"{kind} at {where}: enclosed only by {found}, "
                          f"needs {ARTICLE[wanted]} {wanted} ring on {supply}"]

        # one sound ring of the right type is enough
        faults = [self._ring_faults(ring, device) for ring in right]
        if any(not ring_faults for ring_faults in faults):
            return kind, []
        return kind, [f"{kind} at {where}: {fault}" for fault in faults[0]]

    def run(self, report):
        devices = sorted(self.devices.each(), key=lambda polygon: (polygon.bbox().center().y,
                                                                  polygon.bbox().center().x))
        if not devices:
            raise CheckError(f"no MOS device (GatPoly over Activ) in the top cell {self.drawing.top.name}")
        for polygon in devices:
            kind, lines = self._device_findings(db.Region(polygon))
            if kind:
                report.devices[kind] = report.devices.get(kind, 0) + 1
            report.findings += [f"{report.path}: {line}" for line in lines]
        return report


def check_file(path):
    """Check one GDS file and return its report."""
    report = Report(str(path))
    try:
        GuardRingCheck(path).run(report)
    except CheckError as error:
        report.error = str(error)
        report.findings = [f"{report.path}: {error}"]
    return report


def findings(path):
    """Finding lines for one GDS file, empty when it passes."""
    return check_file(path).findings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cusp_cells.checks.guard_ring",
        description="Fail unless every MOS region sits in a closed guard ring of its type, tied to its supply.",
    )
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    failed = False
    for path in args.files:
        report = check_file(path)
        for line in report.findings:
            print(line)
        print(report.summary())
        failed = failed or not report.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
