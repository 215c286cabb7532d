"""Readers for the schematic, its SPICE netlist and Magic's extracted netlist."""

import re
import shlex
from dataclasses import dataclass, field, replace
from typing import ClassVar

from taycell.errors import ToolError
from taycell.kit import DEVICES

_UNIT = re.compile(r"^X(?P<device>\w+)_(?P<unit>\d+)$", re.IGNORECASE)
_COMPONENT = re.compile(r"^C \{(?P<symbol>[^}]*)\} \S+ \S+ \S+ \S+ \{(?P<attributes>[^}]*)\}", re.MULTILINE)
_MARK = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
# SPICE reads a trailing F after the scale (2.1fF) as a unit, and a lone F (2.1F) as femto
_CAPACITANCE = re.compile(r"^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?f?$", re.IGNORECASE)

# multipliers that a unit card may carry, and only as 1
MULTIPLIERS = ("m", "mult", "mf", "nf")

RESISTORS = {kind.model: kind for kind in DEVICES.values() if kind.family == "res"}
CAPACITORS = {kind.model: kind for kind in DEVICES.values() if kind.family == "cap"}


class Unit:
    """What the three kinds of unit share. The terminals are fields named as the kit's pins."""

    family: ClassVar[str] = ""

    @property
    def size(self):
        return (round(self.w, 3), round(self.l, 3))

    def moved(self, rename):
        """The unit with every named net passed through `rename`."""
        return replace(self, **{terminal: rename(net) if net else net for terminal, net in self.terminals().items()})

    def tied_to(self, net):
        return all(found == net for found in self.terminals().values())


@dataclass(frozen=True)
class Transistor(Unit):
    """One MOS device of a netlist, sizes in um."""

    family: ClassVar[str] = "mos"

    name: str
    model: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}

    def signature(self):
        """Model, size and nets, with source and drain as an unordered pair."""
        return (self.model, *self.size, self.g, tuple(sorted((self.s, self.d))), self.b)

    def text(self):
        _, w, l, gate, (source, drain), body = self.signature()
        return f"{self.model} {w:g}/{l:g} g {gate} s/d {source} {drain} b {body}"


@dataclass(frozen=True)
class Resistor(Unit):
    """One res_high_po unit, W fixed by its model, sizes in um. P and M are the two heads, B the substrate."""

    family: ClassVar[str] = "res"

    name: str
    model: str
    w: float
    l: float
    p: str
    m: str
    b: str

    def terminals(self):
        return {"p": self.p, "m": self.m, "b": self.b}

    def signature(self):
        """Model, size and nets, with the heads as an unordered pair."""
        return (self.model, *self.size, tuple(sorted((self.p, self.m))), self.b)

    def text(self):
        _, w, l, (first, second), body = self.signature()
        return f"{self.model} {w:g}/{l:g} ends {first} {second} b {body}"


@dataclass(frozen=True)
class MimCapacitor(Unit):
    """One cap_mim_m3_1 unit, sizes in um: c0 is the top plate (capm, metal4) and c1 the bottom one (metal3)."""

    family: ClassVar[str] = "cap"

    name: str
    model: str
    w: float
    l: float
    c0: str
    c1: str

    @property
    def size(self):
        # a unit turned by 90 degrees is the same capacitor, and Magic reports its sides exchanged
        return tuple(sorted((round(self.w, 3), round(self.l, 3))))

    def terminals(self):
        return {"c0": self.c0, "c1": self.c1}

    def signature(self):
        return (self.model, *self.size, self.c0, self.c1)

    def text(self):
        _, w, l, top, bottom = self.signature()
        return f"{self.model} {w:g}/{l:g} top {top} bottom {bottom}"


@dataclass(frozen=True)
class Capacitor:
    """One wiring capacitor of an extraction, in F."""

    name: str
    first: str
    second: str
    farads: float


@dataclass
class Extraction:
    devices: list
    capacitors: list

    def nets(self):
        """Every net that a device or a capacitor names."""
        named = {net for device in self.devices for net in device.terminals().values()}
        return named | {net for capacitor in self.capacitors for net in (capacitor.first, capacitor.second)}


def unit_number(unit):
    return int(unit.name.rsplit("_", 1)[1])


@dataclass
class SchematicDevice:
    name: str
    units: list = field(default_factory=list)
    matched: str = ""

    @property
    def first(self):
        return self.units[0]

    def string(self):
        """Nodes of a resistor's series string, from the end on its lowest-numbered unit, or None when its
        units do not form one string. A device of one unit is a string from its P to its M."""
        ordered = sorted(self.units, key=unit_number)
        ends = [(unit.p, unit.m) for unit in ordered]
        if any(first == second for first, second in ends):
            return None
        count = {}
        for pair in ends:
            for net in pair:
                count[net] = count.get(net, 0) + 1
        loose = [net for net, found in count.items() if found == 1]
        if len(loose) != 2 or any(found > 2 for found in count.values()):
            return None
        start = next(net for pair in ends for net in pair if net in loose)
        nodes, left = [start], list(ends)
        while left:
            step = next((pair for pair in left if nodes[-1] in pair), None)
            if step is None:
                return None
            left.remove(step)
            nodes.append(step[1] if step[0] == nodes[-1] else step[0])
        return nodes

    def pins(self):
        """Nets that an exchange with a matched twin pairs, by role. A resistor string's nodes pair by their
        place in the string, and every other kind pairs pin by pin."""
        if self.first.family != "res":
            return list(self.first.terminals().items())
        nodes = [self.first.p, self.first.m]
        if len({unit.signature() for unit in self.units}) > 1:
            nodes = self.string()
        if nodes is None:
            raise ToolError(f"the units of {self.name} differ in their nets and do not form one series string")
        return [(f"node {index}", net) for index, net in enumerate(nodes)] + [("b", self.first.b)]

    def nets(self):
        return [net for unit in self.units for net in unit.terminals().values()]


class Schematic(list):
    """Devices of a flattened schematic. `aliases` maps the name of each port net inside a placed cell
    (XB/D1) to the net of the cell that places it (B_D1)."""

    def __init__(self, devices=(), aliases=None, ports=()):
        super().__init__(devices)
        self.aliases = dict(aliases or {})
        self.ports = list(ports)


def flat_name(net):
    """A flattened net as signoff writes it: Magic's XB/X1 becomes XB_X1."""
    return net.replace("/", "_")


def net_key(net):
    """What a schematic or layout net is looked up by in signoff's extraction. SPICE ignores case, and
    signoff writes the nets that are not ports in lower case (X1 becomes x1)."""
    return flat_name(net).lower()


def number(text):
    """A SPICE value in um, where a bare number is already in um."""
    found = _NUMBER.match(text.strip("'\""))
    if not found:
        raise ValueError(text)
    value = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return value * _SCALE[suffix] * 1e6 if suffix else value


def cards(text):
    """Lines of a SPICE deck with continuations joined, as (line number, card)."""
    joined = []
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        elif stripped and not stripped.startswith("*"):
            joined.append((number_, stripped))
    return joined


def subcircuit(path, cell):
    """The cards inside `.subckt CELL`, which must end with `.ends`."""
    if not path.is_file():
        raise ToolError(f"no netlist {path}")
    inside, body = False, []
    for line, card in cards(path.read_text(errors="replace")):
        keyword = card.split()[0].lower()
        if keyword == ".subckt" and len(card.split()) > 1 and card.split()[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append((line, card))
    if not inside:
        raise ToolError(f"{path} holds no .subckt {cell}")
    raise ToolError(f"{path} is truncated: .subckt {cell} has no .ends")


def subcircuits(path):
    """Every `.subckt` of a deck, as {name: (ports, [(line, card)])}."""
    if not path.is_file():
        raise ToolError(f"no netlist {path}")
    found, name = {}, None
    for line, card in cards(path.read_text(errors="replace")):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ToolError(f"line {line} of {path} opens .subckt inside .subckt {name}")
            if len(words) < 2:
                raise ToolError(f"line {line} of {path} is a .subckt without a name")
            name = words[1]
            if name in found:
                raise ToolError(f"{path} defines .subckt {name} twice")
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if name is None:
                raise ToolError(f"line {line} of {path} closes no .subckt")
            name = None
        elif name is not None:
            found[name][1].append((line, card))
    if name is not None:
        raise ToolError(f"{path} is truncated: .subckt {name} has no .ends")
    return found


def parameter(path, line, params, key):
    try:
        return number(params[key])
    except ValueError as exc:
        raise ToolError(f"line {line} of {path} gives {key} that is not a number: {exc}") from exc


def unit_card(path, line, card):
    """One MOS, res_high_po or cap_mim_m3_1 unit from its card. Any other card, or a unit that carries a
    multiplier other than 1, fails."""
    try:
        words = shlex.split(card)
    except ValueError as exc:
        raise ToolError(f"line {line} of {path} cannot be read: {exc}") from exc
    nodes = [word for word in words[1:] if "=" not in word]
    params = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
    model = nodes[-1] if nodes else ""
    for key in MULTIPLIERS:
        if key in params and parameter(path, line, params, key) != 1:
            raise ToolError(f"line {line} of {path} gives {words[0]} {key}={params[key]}, and every unit must be "
                            f"an instance of its own")

    if model.startswith("sky130_fd_pr__res_"):
        kind = RESISTORS.get(model)
        if kind is None:
            raise ToolError(f"line {line} of {path} is a resistor of model {model}, and the checks read "
                            f"{', '.join(sorted(RESISTORS))} only: {card[:80]!r}")
        if len(nodes) != 4 or "l" not in params:
            raise ToolError(f"line {line} of {path} is not a res_high_po card with three pins and l: {card[:80]!r}")
        w = parameter(path, line, params, "w") if "w" in params else kind.width_um
        if abs(w - kind.width_um) > 5e-4:
            raise ToolError(f"line {line} of {path} gives {model} w={params['w']}, and the model is "
                            f"{kind.width_um:g} um wide")
        p, m, b = nodes[:3]
        return Resistor(words[0], model, w, parameter(path, line, params, "l"), p, m, b)

    if model.startswith("sky130_fd_pr__cap_"):
        if model not in CAPACITORS:
            raise ToolError(f"line {line} of {path} is a capacitor of model {model}, and the checks read "
                            f"{', '.join(sorted(CAPACITORS))} only: {card[:80]!r}")
        if len(nodes) != 3 or "w" not in params or "l" not in params:
            raise ToolError(f"line {line} of {path} is not a cap_mim_m3_1 card with two pins, w and l: "
                            f"{card[:80]!r}")
        top, bottom = nodes[:2]
        return MimCapacitor(words[0], model, parameter(path, line, params, "w"),
                            parameter(path, line, params, "l"), top, bottom)

    if len(nodes) != 5 or "w" not in params or "l" not in params:
        raise ToolError(f"line {line} of {path} is not a four-terminal MOS card with w and l, nor a res_high_po "
                        f"or cap_mim_m3_1 card: {card[:80]!r}")
    d, g, s, b, model = nodes
    return Transistor(words[0], model, parameter(path, line, params, "w"),
                      parameter(path, line, params, "l"), d, g, s, b)


def farads(text):
    """A capacitance in F, never negative."""
    found = _CAPACITANCE.match(text)
    if not found:
        raise ValueError(text)
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * (_SCALE[suffix] if suffix else 1.0)


def read_extraction(path, cell):
    """Units and wiring capacitors of Magic's flat extraction.

    The resistors that tie the substrate are read past, and anything else fails.
    """
    devices, capacitors = [], []
    for line, card in subcircuit(path, cell):
        words = card.split()
        keyword = words[0].lower()
        if keyword[0] in "xm":
            devices.append(unit_card(path, line, card))
        elif keyword[0] == "c" and len(words) == 4:
            try:
                value = farads(words[3])
            except ValueError as exc:
                raise ToolError(f"line {line} of {path} is a capacitor without a value in F: "
                                f"{card[:80]!r}") from exc
            if words[1] == words[2]:
                raise ToolError(f"line {line} of {path} is a capacitor from {words[1]} to itself")
            capacitors.append(Capacitor(words[0], words[1], words[2], value))
        elif keyword[0] == "r" and len(words) == 4:
            try:
                number(words[3])
            except ValueError as exc:
                raise ToolError(f"line {line} of {path} is a parasitic element without a value: "
                                f"{card[:80]!r}") from exc
        else:
            raise ToolError(f"line {line} of {path} is not understood: {card[:80]!r}")
    if not devices:
        raise ToolError(f"{path} holds no devices in {cell}")
    return Extraction(devices, capacitors)


def read_marks(path):
    """Matched mark of every unit instance of an xschem schematic, by instance name. Attributes are read
    whole: a word that is not key=value, or a mark that is not one word, is refused with its line."""
    if not path.is_file():
        raise ToolError(f"no schematic {path}")
    text = path.read_text(errors="replace")
    if "v {xschem" not in text:
        raise ToolError(f"{path} is not an xschem schematic")
    marks = {}
    for found in _COMPONENT.finditer(text):
        if found["symbol"].endswith(("ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym")):
            continue
        line = text.count("\n", 0, found.start()) + 1
        try:
            words = shlex.split(found["attributes"])
        except ValueError as exc:
            raise ToolError(f"line {line} of {path} has attributes that cannot be read: {exc}") from exc
        loose = [word for word in words if "=" not in word]
        if loose:
            raise ToolError(f"line {line} of {path} has {loose[0]!r} among its attributes, which is no key=value")
        attributes = dict(word.split("=", 1) for word in words)
        if "name" not in attributes:
            raise ToolError(f"line {line} of {path} places {found['symbol']} without a name")
        mark = attributes.get("matched", "")
        if mark and not _MARK.match(mark):
            raise ToolError(f"line {line} of {path} marks {attributes['name']} matched={mark!r}, which is not one "
                            f"word")
        marks[attributes["name"]] = mark
    return marks


def instance_card(path, line, card, definitions):
    """(instance, placed cell, nets) when the card places a .subckt of the deck, else None."""
    try:
        words = shlex.split(card)
    except ValueError as exc:
        raise ToolError(f"line {line} of {path} cannot be read: {exc}") from exc
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or nodes[-1] not in definitions:
        return None
    ports = definitions[nodes[-1]][0]
    if len(nodes) - 1 != len(ports):
        raise ToolError(f"line {line} of {path} gives {words[0]} {len(nodes) - 1} nets, and .subckt {nodes[-1]} "
                        f"has {len(ports)} ports")
    return words[0], nodes[-1], dict(zip(ports, nodes[:-1]))


def schematic_name(card_name, marks):
    """The instance name in the .sch of a netlist card: kit symbols add spiceprefix X, our symbols do not."""
    if card_name in marks:
        return card_name
    return card_name[1:]


# deeper than any block of this library, and short of Python's recursion limit
MAX_DEPTH = 20


def read_schematic(schematic_path, netlist_path, cell):
    """Schematic devices with their units from the netlist, marked from the schematic.

    A placed cell (an instance card of a .subckt in the same deck) is flattened. The path of a unit inside it
    is the instance name as the netlist writes it (XB), which the layout gives the same placed cell as its
    Magic instance name, so units, groups and inner nets become XB/M1, XB/pair and XB/X1, while its port
    nets take the names of the nets they are joined to. The marks of a placed cell come from its own .sch
    beside the top one.
    """
    definitions = subcircuits(netlist_path)
    if cell not in definitions:
        raise ToolError(f"{netlist_path} holds no .subckt {cell}")
    devices, aliases, marks_of = {}, {}, {}

    def marks(name):
        if name not in marks_of:
            marks_of[name] = read_marks(schematic_path if name == cell else schematic_path.parent / f"{name}.sch")
        return marks_of[name]

    def expand(name, path, nets, depth):
        if depth > MAX_DEPTH:
            raise ToolError(f"{netlist_path} places cells more than {MAX_DEPTH} deep, at {path}")
        ports, body = definitions[name]
        cell_marks = marks(name)
        prefix = f"{path}/" if path else ""

        def net(local):
            return nets.get(local, prefix + local)

        named = set()
        for line, card in body:
            if card.split()[0].lower() in (".include", ".param"):
                continue
            placed = instance_card(netlist_path, line, card, definitions)
            if placed is not None:
                instance, child, joined = placed
                named.add(schematic_name(instance, cell_marks))
                inner = prefix + instance
                outer = {port: net(local) for port, local in joined.items()}
                aliases.update({f"{inner}/{port}": parent for port, parent in outer.items()})
                expand(child, inner, outer, depth + 1)
                continue
            unit = unit_card(netlist_path, line, card)
            found = _UNIT.match(unit.name)
            if not found:
                raise ToolError(f"instance {unit.name} of {netlist_path} is not named DEVICE_UNIT")
            named.add(unit.name[1:])
            mark = cell_marks.get(unit.name[1:], "")
            flat = replace(unit.moved(net), name=prefix + unit.name)
            device = devices.setdefault(prefix + found["device"], SchematicDevice(prefix + found["device"]))
            device.units.append((flat, prefix + mark if mark else ""))

        if named != set(cell_marks):
            differ = sorted(named ^ set(cell_marks))
            where = schematic_path if name == cell else schematic_path.parent / f"{name}.sch"
            raise ToolError(f"{where} and .subckt {name} of {netlist_path} list different instances "
                            f"({', '.join(differ[:4])})")

    expand(cell, "", {}, 0)

    for device in devices.values():
        device_marks = {mark for _, mark in device.units}
        if len(device_marks) != 1:
            raise ToolError(f"the units of {device.name} carry different matched marks {sorted(device_marks)}")
        device.matched = device_marks.pop()
        device.units = [unit for unit, _ in device.units]
        kinds = {(type(unit), unit.model, unit.size, unit.terminals().get("b")) for unit in device.units}
        if len(kinds) != 1:
            raise ToolError(f"the units of {device.name} differ in kind, model, size or body")
        same = len({unit.signature() for unit in device.units}) == 1
        if device.first.family == "res" and not same and device.string() is None:
            raise ToolError(f"the units of {device.name} differ in their nets and do not form one series string")
        if device.first.family != "res" and not same:
            raise ToolError(f"the units of {device.name} differ in model, size or nets")
    return Schematic(devices.values(), aliases, definitions[cell][0])
