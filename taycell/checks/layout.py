"""Placed unit cells, taps, contact cuts and labels of a built GDS, read with KLayout."""

from dataclasses import dataclass

import klayout.db as db

from taycell.errors import ToolError
from taycell.kit import DEVICES

# sky130A layers as Magic writes them
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "poly_res": (66, 13), "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# layers that cover a tap, so that a label on them names the tap's net
TAP_LABELS = ("li", "met1")

# Magic's generators name their cells after the kit device
UNIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Place:
    """Area centroid of one unit's active area (gate, resistor body or capacitor plate), in nm."""

    x: float
    y: float
    area: float


# orientations as KLayout names them, in words
ORIENTATIONS = {
    "r0": "upright", "r90": "turned a quarter left", "r180": "turned half a turn", "r270": "turned a quarter right",
    "m0": "flipped top to bottom", "m45": "flipped about the rising diagonal", "m90": "flipped left to right",
    "m135": "flipped about the falling diagonal",
}
FLIPPED_LEFT_TO_RIGHT = {"r0": "m90", "m90": "r0", "r180": "m0", "m0": "r180", "r90": "m45", "m45": "r90",
                         "r270": "m135", "m135": "r270"}


@dataclass(frozen=True)
class Drawn:
    """What a generator cell draws, read from the cell itself: the kit model, W and L of one finger (a
    resistor's body width and length, a capacitor's sides) in um, and the number of fingers."""

    model: str
    family: str
    polarity: str
    size: tuple
    fingers: int


@dataclass(frozen=True)
class PlacedUnit:
    """One generator cell placed in the layout: its instance path (XB/M1_1), its cell, the box of the whole
    cell as placed (frame) and the active area, in database units, the area's centroid in nm, what the cell
    draws and the orientation in which it is placed."""

    path: str
    cell: str
    frame: tuple
    place: Place
    area: db.Region
    drawn: Drawn
    orientation: str

    @property
    def model(self):
        return self.drawn.model

    @property
    def family(self):
        return self.drawn.family

    @property
    def size(self):
        return self.drawn.size


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x: int
    y: int


def active_region(cell, layout):
    """Gate (poly over diffusion), resistor body (poly under the res marker) or MIM plate of one unit cell,
    in the cell's own coordinates."""

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    bodies = region("poly") & region("poly_res")
    if not bodies.is_empty():
        return bodies
    gates = region("poly") & region("diff")
    if not gates.is_empty():
        return gates
    return region("capm")


def tap_kinds(tap, psdm, nsdm, nwell):
    """Tap regions by the devices they tie: p taps on the substrate for nfets, n taps in an nwell for pfets."""
    return {"p": (tap & psdm) - nwell, "n": tap & nsdm & nwell}


def kit_kind(cell_name):
    """The kit device whose model the generator cell's name starts with, the longest where several do."""
    found = [kind for kind in DEVICES.values() if cell_name.startswith(kind.model + "_")]
    if not found:
        return None
    return max(found, key=lambda kind: len(kind.model))


def drawn_size(cell_name, region, dbu_nm):
    """Model, size and fingers of a generator cell from its active area in its own coordinates. Magic's
    generators draw a MOS gate with its length along x, a resistor body with its length along y, and a MIM
    plate of either side first."""
    kind = kit_kind(cell_name)
    if kind is None:
        raise ToolError(f"generator cell {cell_name} draws no device of the kit that the checks know")
    boxes = [polygon.bbox() for polygon in region.each_merged()]
    if not boxes:
        raise ToolError(f"generator cell {cell_name} has no gate, resistor body or MIM plate")
    sides = {(round(box.width() * dbu_nm / 1000, 3), round(box.height() * dbu_nm / 1000, 3)) for box in boxes}
    if len(sides) != 1:
        raise ToolError(f"generator cell {cell_name} draws fingers of {len(sides)} sizes")
    across, along = sides.pop()
    if kind.family == "mos":
        size = (along, across)
    elif kind.family == "res":
        size = (across, along)
    else:
        size = tuple(sorted((across, along)))
    return Drawn(kind.model, kind.family, kind.polarity, size, len(boxes))


def orientation(trans):
    """KLayout's name of the rotation and mirror of a placement (r0, m90, ...)."""
    quarter = round(trans.angle / 90) % 4
    return str(db.Trans(quarter, trans.is_mirror(), 0, 0)).split()[0]


def area_centroid(polygon):
    """Area and centroid of a polygon with holes, by the shoelace sums of its contours."""
    area = cx = cy = 0.0
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(index))
                                                    for index in range(polygon.holes())]
    for contour in contours:
        for first, second in zip(contour, contour[1:] + contour[:1]):
            cross = first.x * second.y - second.x * first.y
            area += cross
            cx += (first.x + second.x) * cross
            cy += (first.y + second.y) * cross
    return abs(area) / 2, cx / (3 * area) if area else 0.0, cy / (3 * area) if area else 0.0


def region_place(region, dbu_nm):
    area = cx = cy = 0.0
    for polygon in region.each_merged():
        piece, x, y = area_centroid(polygon)
        area += piece
        cx += piece * x
        cy += piece * y
    if area == 0:
        return None
    return Place(cx / area * dbu_nm, cy / area * dbu_nm, area * dbu_nm * dbu_nm)


class LayoutRecord:
    """The placed units of one top cell, by instance path, with its taps, contact cuts and labels."""

    def __init__(self, path):
        if not path.is_file():
            raise ToolError(f"no layout {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as exc:
            raise ToolError(f"KLayout cannot read {path}: {str(exc).splitlines()[0]}") from exc
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ToolError(f"{path} has {len(tops)} top cells, not one")
        self.path = path
        self.top = tops[0]
        self.dbu_nm = self.layout.dbu * 1000
        self._active = {}
        self._drawn = {}
        self.units = {}
        self._walk(self.top, db.ICplxTrans(), "")
        self.labels = self._labels()

        def region(name):
            return db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[name])))

        nwell, tap = region("nwell"), region("tap")
        self.taps = tap_kinds(tap, region("psdm"), region("nsdm"), nwell)
        self.cuts = region("licon")

    def _instance_name(self, instance, parent):
        name = instance.property(61)
        if not name:
            raise ToolError(f"{self.path} places {instance.cell.name} in {parent} without an instance name "
                            f"(GDS property 61)")
        if instance.is_regular_array() and instance.size() > 1:
            raise ToolError(f"{self.path} places {name} of {instance.cell.name} as an array, which the checks "
                            f"do not name")
        return str(name)

    def _walk(self, cell, trans, prefix):
        """Every generator cell under `cell` is a unit; every other placed cell is walked into."""
        for instance in cell.each_inst():
            name = prefix + self._instance_name(instance, cell.name)
            child = instance.cell
            placed = trans * instance.cplx_trans
            if not child.name.startswith(UNIT_PREFIX):
                self._walk(child, placed, name + "/")
                continue
            if name in self.units:
                raise ToolError(f"{self.path} names two placed units {name}")
            self.units[name] = self._unit(name, child, placed)

    def _unit(self, name, cell, trans):
        if cell.cell_index() not in self._active:
            own = active_region(cell, self.layout)
            self._active[cell.cell_index()] = own
            self._drawn[cell.cell_index()] = drawn_size(cell.name, own, self.dbu_nm)
        area = self._active[cell.cell_index()].transformed(trans)
        place = region_place(area, self.dbu_nm)
        if place is None:
            raise ToolError(f"{self.path}: unit {name} ({cell.name}) has no gate, resistor body or MIM plate")
        box = cell.bbox().transformed(trans)
        frame = (box.left, box.bottom, box.right, box.top)
        return PlacedUnit(name, cell.name, frame, place, area, self._drawn[cell.cell_index()], orientation(trans))

    def _labels(self):
        """Every label, a placed cell's with its instance path before the text (XB/D1)."""
        found = []
        for layer, pair in LABELS.items():
            shapes = db.RecursiveShapeIterator(self.layout, self.top, self.layout.layer(*pair))
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    path = [self._instance_name(element.inst(), "a placed cell") for element in shapes.path()]
                    point = shapes.trans() * db.Point(shape.text.trans.disp)
                    found.append(Label("/".join(path + [shape.text_string]), layer, point.x, point.y))
                shapes.next()
        return found

    def tap_polygons(self, kind):
        return list(self.taps[kind].merged().each())

    def cuts_in(self, polygon):
        return list(self.cuts.inside(db.Region(polygon)).each())

    def labels_on(self, polygon):
        """Texts of the li and metal1 labels that lie on a polygon."""
        return sorted({label.text for label in self.labels
                       if label.layer in TAP_LABELS and polygon.inside(db.Point(label.x, label.y))})
