"""Devices, nets, taps and contact cuts read from a built GDS with KLayout."""

from dataclasses import dataclass

import klayout.db as db

from taycell.checks.netlists import MimCapacitor, Resistor, Transistor
from taycell.errors import ToolError
from taycell.kit import DEVICES

# sky130A layers as Magic writes them
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "hvi": (75, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "poly_res": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
    "capm": (89, 44), "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3"]

# poly bodies that are not res_high_po are read as well, so that they show up as a difference
OTHER_RESISTORS = {"xhigh": "sky130_fd_pr__res_xhigh_po", "generic": "sky130_fd_pr__res_generic_po"}
RESISTOR_WIDTHS = {kind.min_w_um: kind.model for kind in DEVICES.values() if kind.family == "res"}
MIM = next(kind.model for kind in DEVICES.values() if kind.family == "cap")

# thin-oxide gates are read as well, so that they show up as a difference and are never dropped
LOW_VOLTAGE = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


@dataclass(frozen=True)
class Place:
    """Area centroid of one unit's active area (gate, resistor body or capacitor plate), in nm."""

    x: float
    y: float
    area: float


@dataclass(frozen=True)
class LayoutDevice:
    """A unit read from the layout, with the region that its place is taken from."""

    unit: object
    place: Place
    area: db.Region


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
    if area == 0:
        raise ToolError("a device polygon has no area")
    return abs(area) / 2, cx / (3 * area), cy / (3 * area)


def region_place(region, dbu_nm):
    area = cx = cy = 0.0
    for polygon in region.each_merged():
        piece, x, y = area_centroid(polygon)
        area += piece
        cx += piece * x
        cy += piece * y
    if area == 0:
        raise ToolError("a device has no gate, body or plate area")
    return Place(cx / area * dbu_nm, cy / area * dbu_nm, area * dbu_nm * dbu_nm)


class LayoutReading:
    """One flattened top cell: its MOS, resistor and MIM units with labelled nets, and its taps and contact
    cuts."""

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
        self.top = tops[0]
        self.aliases = {}
        self._label_names = self._relabel()
        self.dbu_nm = self.layout.dbu * 1000
        self._extract()

    def _relabel(self):
        """Flatten the top cell, with every label of a placed cell renamed to its instance path.

        Magic keeps a placed cell as a reference named by GDS property 61 and leaves the cell's own labels
        inside it, so D1 of XB and D1 of XT would read as one name once flat. They become XB/D1 and XT/D1,
        the names of read_schematic, and the top cell's own labels keep their text. Returns every name.
        """
        found = []
        for pair in LABELS.values():
            layer = self.layout.layer(*pair)
            shapes = db.RecursiveShapeIterator(self.layout, self.top, layer)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    path = [self._instance_name(element) for element in shapes.path()]
                    text = shape.text.transformed(shapes.trans())
                    text.string = "/".join(path + [shape.text_string])
                    found.append((layer, text))
                shapes.next()

        self.top.flatten(-1, True)
        for pair in LABELS.values():
            shapes = self.top.shapes(self.layout.layer(*pair))
            for shape in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(shape)
        for layer, text in found:
            self.top.shapes(layer).insert(text)
        return {text.string for _, text in found}

    def _instance_name(self, element):
        instance = element.inst()
        name = instance.property(61)
        if not name:
            raise ToolError(f"a placed {instance.cell.name} carries labels and has no instance name "
                            f"(GDS property 61), so its nets cannot be named")
        if instance.is_regular_array() and instance.size() > 1:
            raise ToolError(f"{name} is an array of {instance.cell.name} that carries labels, which the check "
                            f"does not name")
        return str(name)

    def use_aliases(self, aliases):
        """Name the nets that only a placed cell labels after the nets that the schematic joins them to."""
        self.aliases = dict(aliases)
        self.devices = [self._device(found) for found in self._found]

    def net_name(self, net):
        """One name for a net, or None when nothing labels it.

        KLayout joins the labels of a net with commas. The least deep of them name it, so a top label wins
        over the label of a placed cell. Two different names at that depth stay joined, which no schematic
        net matches.
        """
        if net is None or not net.name:
            return None
        names = {self.aliases.get(name, name) for name in net.name.split(",")}
        depth = min(name.count("/") for name in names)
        return ",".join(sorted(name for name in names if name.count("/") == depth))

    def _device(self, found):
        family, name, model, w, l, nets, place, area = found
        named = {terminal: self.net_name(net) for terminal, net in nets.items()}
        if family == "mos":
            unit = Transistor(name, model, w, l, named["D"], named["G"], named["S"], named["B"])
        elif family == "res":
            unit = Resistor(name, model, w, l, named["A"], named["B"], named["W"])
        else:
            unit = MimCapacitor(name, model, w, l, named["A"], named["B"])
        return LayoutDevice(unit, place, area)

    def _extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        shapes = {name: l2n.make_polygon_layer(self.layout.layer(*pair), name) for name, pair in LAYERS.items()}
        texts = {name: l2n.make_text_layer(self.layout.layer(*pair), name + "_label")
                 for name, pair in LABELS.items()}
        nwell, diff = shapes["nwell"], shapes["diff"]

        # poly bodies of resistors carry no current sideways, so they are cut out of the poly wiring
        bodies = shapes["poly"] & shapes["poly_res"]
        poly = shapes["poly"] - shapes["poly_res"]
        l2n.register(poly, "poly_wiring")

        # implants and wells
        gate = poly & diff
        source_drain = diff - poly
        outside = db.Region(self.top.bbox().enlarged(1000)) - nwell
        l2n.register(outside, "substrate")
        self.taps = {
            "p": (shapes["tap"] & shapes["psdm"]) - nwell,
            "n": (shapes["tap"] & shapes["nsdm"]) & nwell,
        }
        for kind, region in self.taps.items():
            l2n.register(region, f"{kind}tap")
        self.cuts = shapes["licon"]

        # devices, thick oxide under hvi
        classified = db.Region()
        for polarity, implant, well in (("n", shapes["nsdm"], outside), ("p", shapes["psdm"], nwell)):
            gates = (gate & implant) & well
            classified += gates
            terminals = (source_drain & implant) & well
            l2n.register(gates, f"{polarity}gate")
            l2n.register(terminals, f"{polarity}sd")
            thick = gates & shapes["hvi"]
            thin = gates - shapes["hvi"]
            for name, region in ((self._model(polarity), thick), (LOW_VOLTAGE[polarity], thin)):
                l2n.register(region, f"{name}_gate")
                extractor = db.DeviceExtractorMOS4Transistor(name)
                l2n.extract_devices(extractor, {"SD": terminals, "G": region, "P": poly, "W": well})
            l2n.connect(terminals)
            l2n.connect(terminals, shapes["licon"])

        # resistors on the substrate, named by their width after extraction
        high = (bodies & shapes["rpm"] & shapes["psdm"]) - shapes["urpm"]
        for name, region in (("high", high), ("xhigh", bodies & shapes["urpm"]),
                             ("generic", bodies - shapes["rpm"] - shapes["urpm"])):
            l2n.register(region, f"{name}_body")
            extractor = db.DeviceExtractorResistorWithBulk(name, 1.0)
            l2n.extract_devices(extractor, {"R": region, "C": poly, "W": outside})

        # MIM plates: a via3 on capm joins the top plate to metal4, any other joins metal3 to metal4
        top_vias = shapes["via3"] & shapes["capm"]
        lower_vias = shapes["via3"] - shapes["capm"]
        l2n.register(top_vias, "capm_via3")
        l2n.register(lower_vias, "met3_via3")
        l2n.extract_devices(db.DeviceExtractorCapacitor("mim", 1.0), {"P1": shapes["capm"], "P2": shapes["met3"]})

        stray = gate - classified
        if not stray.is_empty():
            box = stray.bbox()
            raise ToolError(f"poly crosses diffusion outside any nfet or pfet gate near "
                            f"{box.center().x * self.dbu_nm / 1000:.3f}, {box.center().y * self.dbu_nm / 1000:.3f} um")

        # connectivity
        l2n.connect(nwell)
        l2n.connect(outside)
        l2n.connect(nwell, self.taps["n"])
        l2n.connect(outside, self.taps["p"])
        for region in (self.taps["p"], self.taps["n"], poly):
            l2n.connect(region)
            l2n.connect(region, shapes["licon"])
        l2n.connect(shapes["licon"])
        l2n.connect(shapes["licon"], shapes["li"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(shapes[lower])
            l2n.connect(shapes[lower], shapes[upper])
        for region in (shapes["met3"], lower_vias, top_vias, shapes["capm"], shapes["met4"], shapes["via4"],
                       shapes["met5"]):
            l2n.connect(region)
        l2n.connect(shapes["met4"], shapes["via4"])
        l2n.connect(shapes["via4"], shapes["met5"])
        l2n.connect(shapes["met3"], lower_vias)
        l2n.connect(lower_vias, shapes["met4"])
        l2n.connect(shapes["capm"], top_vias)
        l2n.connect(top_vias, shapes["met4"])
        for name, text in texts.items():
            l2n.connect(shapes[name], text)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(self.top.name)
        self._found = [self._found_device(device) for device in (circuit.each_device() if circuit else ())]
        self.devices = [self._device(found) for found in self._found]

    def _found_device(self, device):
        """Family, name, model, W, L, nets by terminal, place and area region of one extracted device."""
        device_class = device.device_class()
        terminals = [definition.name for definition in device_class.terminal_definitions()]
        nets = {terminal: device.net_for_terminal(device_class.terminal_id(terminal)) for terminal in terminals}

        def region(terminal):
            found = db.Region()
            for shapes in self.l2n.shapes_of_terminal(device.terminal_ref(device_class.terminal_id(terminal))).values():
                found += shapes
            return found

        if device_class.name == "mim":
            plate = region("A")
            box = plate.bbox()
            w, l = box.width() * self.dbu_nm / 1000, box.height() * self.dbu_nm / 1000
            return ("cap", device.expanded_name(), MIM, w, l, nets, region_place(plate, self.dbu_nm), plate)
        if device_class.name in ("high", "xhigh", "generic"):
            body = region("W")
            w, l = device.parameter("W"), device.parameter("L")
            if device_class.name == "high":
                model = RESISTOR_WIDTHS.get(round(w, 3), f"sky130_fd_pr__res_high_po of width {w:g}")
            else:
                model = OTHER_RESISTORS[device_class.name]
            return ("res", device.expanded_name(), model, w, l, nets, region_place(body, self.dbu_nm), body)
        gate = region("G")
        return ("mos", device.expanded_name(), device_class.name, device.parameter("W"), device.parameter("L"), nets,
                region_place(gate, self.dbu_nm), gate)

    @staticmethod
    def _model(polarity):
        return next(kind.model for kind in DEVICES.values() if kind.polarity == polarity)

    def labels(self):
        """Every net name that a label gives, a placed cell's with its instance path unless it is an alias."""
        return {self.aliases.get(name, name) for name in self._label_names}

    def tap_polygons(self, kind):
        return list(self.taps[kind].merged().each())

    def cuts_in(self, polygon):
        return list(self.cuts.inside(db.Region(polygon)).each())

    def net_of_tap(self, kind, polygon):
        """Name of the net of one tap polygon, None when it carries no label."""
        pieces = polygon.decompose_convex()
        if not pieces:
            return None
        piece = pieces[0]
        points = list(piece.each_point())
        inner = db.Point(round(sum(point.x for point in points) / len(points)),
                         round(sum(point.y for point in points) / len(points)))
        return self.net_name(self.l2n.probe_net(self.taps[kind], inner))
