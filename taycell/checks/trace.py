"""Which placed unit is which device of Magic's extraction.

The extraction gives every device its nets but not its place, and the GDS gives every unit its place but not
its nets. We trace the conductors of the GDS with KLayout only far enough to read the net on each terminal of
each placed generator cell, name the nets by their labels, and name any net without a label by its place in
Magic's netlist. The traced units must then be exactly the devices of Magic's extraction, or the cell fails.
"""

from collections import Counter, defaultdict

import klayout.db as db

from taycell.checks import Failure
from taycell.checks.layout import LAYERS, tap_kinds
from taycell.checks.netlists import MimCapacitor, Resistor, Transistor, net_key

# the metal stack over the layers that the unit reader uses
DRAWN = {
    **LAYERS, "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}

# each cut with the two layers it joins
CUTS = (("licon", "li"), ("mcon", "li"), ("mcon", "met1"), ("via", "met1"), ("via", "met2"), ("via2", "met2"),
        ("via2", "met3"), ("via3_metal", "met3"), ("via3_metal", "met4"), ("via3_plate", "capm"),
        ("via3_plate", "met4"), ("via4", "met4"), ("via4", "met5"))

MARGIN_NM = 1000


def inside_point(polygon):
    """A point inside a Manhattan polygon: the middle of its first trapezoid."""
    for piece in polygon.decompose_trapezoids():
        return piece.bbox().center()
    raise Failure(f"an empty polygon at {polygon.bbox()}")


def flattened(layout, top):
    """A copy of the top cell with every placed cell flattened into it. KLayout traces a hierarchy cell by
    cell, and a point in a generator cell would then find the net of that cell, which every placement of
    it shares."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(True)
    return flat, cell


class Conductors:
    """KLayout's connectivity of one flattened top cell: wells, diffusion split by the gates, poly without the
    resistor bodies, the metal stack and the MIM top plate."""

    def __init__(self, layout, top):
        layout, top = flattened(layout, top)
        self.flat = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {name: self.l2n.make_layer(layout.layer(*pair), name) for name, pair in DRAWN.items()}
        self.layers = dict(drawn)

        # derived layers
        taps = tap_kinds(drawn["tap"], drawn["psdm"], drawn["nsdm"], drawn["nwell"])
        derived = {
            "poly_conductor": drawn["poly"] - drawn["poly_res"],
            "sd": drawn["diff"] - drawn["poly"],
            "ptap": taps["p"],
            "ntap": taps["n"],
            "substrate": db.Region(top.bbox().enlarged(MARGIN_NM)),
            "via3_plate": drawn["via3"] & drawn["capm"],
            "via3_metal": drawn["via3"] - drawn["capm"],
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.layers[name] = region

        for name in ("poly_conductor", "sd", "ptap", "ntap", "substrate", "nwell", "licon", "li", "mcon", "met1",
                     "via", "met2", "via2", "met3", "via3_metal", "via3_plate", "met4", "via4", "met5", "capm"):
            self.l2n.connect(self.layers[name])
        for lower in ("poly_conductor", "sd", "ptap", "ntap"):
            self.l2n.connect(self.layers["licon"], self.layers[lower])
        for cut, metal in CUTS:
            self.l2n.connect(self.layers[cut], self.layers[metal])
        self.l2n.connect(self.layers["ptap"], self.layers["substrate"])
        self.l2n.connect(self.layers["ntap"], self.layers["nwell"])
        self.l2n.extract_netlist()

    def net_at(self, layer, point):
        """The cluster id of the net on `layer` at a point, or None where the layer is not drawn."""
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def net_in(self, layer, polygon):
        return self.net_at(layer, inside_point(polygon))

    def pieces(self, layer, touching):
        """Pieces of a layer that touch a region, such as the diffusion on both sides of a gate."""
        return list(self.layers[layer].interacting(touching.sized(1)).each())


def unit_terminals(conductors, unit, polarity):
    """Terminal nets of one placed unit as [(role, cluster id or None)]. A MOS unit has a gate, its diffusion
    pieces as "sd" and its body; a resistor its two heads and the substrate; a capacitor its two plates."""
    area = unit.area
    if unit.family == "mos":
        gates = {conductors.net_in("poly_conductor", gate) for gate in area.each()}
        pieces = {conductors.net_in("sd", piece) for piece in conductors.pieces("sd", area)}
        well = "nwell" if polarity == "p" else "substrate"
        bodies = {conductors.net_in(well, gate) for gate in area.each()}
        if len(gates) != 1 or len(bodies) != 1:
            raise Failure(f"unit {unit.path} has its fingers on {len(gates)} gate nets and {len(bodies)} body nets")
        if not 1 <= len(pieces) <= 2:
            raise Failure(f"unit {unit.path} joins {len(pieces)} nets on its diffusion, and a transistor has a "
                          f"source and a drain")
        sources = sorted(pieces, key=str)
        return [("g", gates.pop()), ("sd", sources[0]), ("sd", sources[-1]), ("b", bodies.pop())]
    if unit.family == "res":
        heads = conductors.pieces("poly_conductor", area)
        if len(heads) != 2:
            raise Failure(f"resistor unit {unit.path} touches {len(heads)} pieces of poly at its body, not two heads")
        body = conductors.net_in("substrate", next(area.each()))
        return [("end", conductors.net_in("poly_conductor", head)) for head in heads] + [("b", body)]
    plate = next(area.each())
    return [("c0", conductors.net_in("capm", plate)), ("c1", conductors.net_in("met3", plate))]


def magic_terminals(device):
    """The same roles for a device of Magic's extraction, with its nets by net_key."""
    if device.family == "mos":
        return [("g", net_key(device.g)), ("sd", net_key(device.d)), ("sd", net_key(device.s)),
                ("b", net_key(device.b))]
    if device.family == "res":
        return [("end", net_key(device.p)), ("end", net_key(device.m)), ("b", net_key(device.b))]
    return [("c0", net_key(device.c0)), ("c1", net_key(device.c1))]


def signature(kind, terminals, name):
    return (kind, tuple(sorted((role, name(net)) for role, net in terminals)))


def refine(devices, colours):
    """Colour refinement over nets: each round a net's colour takes in the kinds, roles and colours of the
    devices on it, until no class splits further. `devices` is [(kind, [(role, net)])] over both netlists,
    whose nets are told apart by tuples ("layout", id) and ("magic", key)."""
    touching = defaultdict(list)
    for device in devices:
        for role, net in device[1]:
            touching[net].append((role, device))
    classes = len(set(colours.values()))
    while True:
        table = {}
        updated = {}
        for net, colour in colours.items():
            context = sorted((role, kind, tuple(sorted((other, colours[neighbour]) for other, neighbour in terminals)))
                             for role, (kind, terminals) in touching[net])
            updated[net] = table.setdefault((colour, tuple(context)), len(table))
        colours = updated
        if len(table) == classes:
            return colours
        classes = len(table)


def name_nets(traced, labels, extraction, path):
    """Names of the traced nets, by net_key: the label where there is one, else the name of the net of
    Magic's extraction that stands in the same place.

    `traced` is [(kind, [(role, cluster id)])] for the placed units, `labels` maps a cluster id to its
    label's key, and `extraction` is Magic's netlist. A net that no label names and that has no one place in
    Magic's netlist fails, naming where it is.
    """
    magic = [(device_kind(device), magic_terminals(device)) for device in extraction.devices]

    def layout_net(cluster):
        return ("label", labels[cluster]) if cluster in labels else ("layout", cluster)

    layout_devices = [(kind, [(role, layout_net(cluster)) for role, cluster in terminals])
                      for kind, terminals in traced]
    magic_devices = [(kind, [(role, ("magic", net)) for role, net in terminals]) for kind, terminals in magic]
    named = set(labels.values())

    # labelled nets start as themselves in both netlists, and every other net as one colour
    colours = {}
    for _, terminals in layout_devices:
        for _, net in terminals:
            colours[net] = ("named", net[1]) if net[0] == "label" else ("free",)
    for _, terminals in magic_devices:
        for _, net in terminals:
            key = net[1]
            colours[("label", key) if key in named else net] = ("named", key) if key in named else ("free",)
    magic_devices = [(kind, [(role, ("label", net[1]) if net[1] in named else net) for role, net in terminals])
                     for kind, terminals in magic_devices]
    colours = refine(layout_devices + magic_devices, colours)

    classes = defaultdict(lambda: ([], []))
    for net, colour in colours.items():
        if net[0] == "layout":
            classes[colour][0].append(net[1])
        elif net[0] == "magic":
            classes[colour][1].append(net[1])
    names = dict(labels)
    for ours, theirs in classes.values():
        if len(ours) != len(theirs):
            raise Failure(f"the layout's wiring and Magic's extraction differ: {len(ours)} unlabelled "
                          f"net{'s' if len(ours) != 1 else ''} of the layout and {len(theirs)} of {path} stand in "
                          f"one place of the netlist")
        names.update(zip(sorted(ours), sorted(theirs)))
    return names


def device_kind(device):
    return (device.family, device.model, device.size)


def compare(traced, names, extraction, path):
    """Traced units, with their nets named, must be exactly the devices of Magic's extraction."""
    ours = Counter(signature(kind, terminals, lambda net: names[net]) for kind, terminals in traced)
    theirs = Counter(signature(device_kind(device), magic_terminals(device), lambda net: net)
                     for device in extraction.devices)
    if ours == theirs:
        return
    extra = ours - theirs
    lacking = theirs - ours
    where = []
    if extra:
        where.append(f"the layout places {describe(next(iter(extra)))}, which {path} lacks")
    if lacking:
        where.append(f"{path} holds {describe(next(iter(lacking)))}, which no placed unit is")
    raise Failure(f"the units of the layout and the devices of Magic's extraction differ: {'; '.join(where)}")


def describe(found):
    (family, model, size), terminals = found
    nets = ", ".join(f"{role} {net}" for role, net in terminals)
    return f"a {model[len('sky130_fd_pr__'):]} {size[0]:g}/{size[1]:g} on {nets}"


def wired_unit(unit, terminals, name):
    """The netlist unit that a placed unit is, with its nets named and its size from the layout."""
    nets = [name(cluster) for _, cluster in terminals]
    w, l = unit.size
    if unit.family == "mos":
        gate, source, drain, body = nets
        return Transistor(unit.path, unit.model, w * unit.drawn.fingers, l, drain, gate, source, body)
    if unit.family == "res":
        first, second, body = nets
        return Resistor(unit.path, unit.model, w, l, first, second, body)
    top, bottom = nets
    return MimCapacitor(unit.path, unit.model, w, l, top, bottom)
