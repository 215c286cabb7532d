from dataclasses import dataclass, field

from taycell.errors import ParameterError
from taycell.kit import device_kind


def spice_name(name):
    """A name as SPICE reads it. SPICE does not tell case apart, so R1 and r1 name one device, and NA and na
    one net."""
    return name.casefold()


def refuse_repeats(parameter, owner, what, names, after=""):
    """Refuse two of `names` that SPICE reads as one, as "cell X names resistor R1 twice, as R1 and r1". Every
    kind of name (cells, ports, resistors, capacitors, units) goes through here."""
    seen = {}
    for name in names:
        first = seen.get(spice_name(name))
        if first is None:
            seen[spice_name(name)] = name
            continue
        spelled = "" if first == name else f", as {first} and {name} (SPICE does not tell case apart)"
        raise ParameterError(parameter, f"{owner} names {what} {first} twice{spelled}{after}")


def refuse_taken(parameter, owner, what, names, taken, holder):
    """Refuse a name of `names` that is `taken`, the name that the cell gives its `holder`, or begins as the
    holder's units do (RD_1 is unit 1 of RD), in any case."""
    for name in names:
        if spice_name(name) == spice_name(taken) or spice_name(name).startswith(spice_name(f"{taken}_")):
            raise ParameterError(parameter, f"{owner} names {what} {name}, but a name that is {taken} or begins "
                                 f"{taken}_, in any case, belongs to {holder}")


@dataclass(frozen=True)
class Device:
    """One schematic device of a kit family, drawn as `units` equal units. `nets` pairs each pin of the kit
    symbol (d, g, s, b; P, M, B; c0, c1) with its net."""

    name: str
    kind: str
    w_um: float
    l_um: float
    nets: tuple
    units: int = 1
    dummy: bool = False
    matched: str = ""
    number: int = 0

    def __post_init__(self):
        device_kind(self.kind)
        if self.units < 1:
            raise ParameterError("units", f"{self.name} needs at least one unit, not {self.units}")

    def check_size(self, probe):
        """Refuse a W or L that the kit's generator or models do not take."""
        probe.limits(self.kind).check(self.kind, self.w_um, self.l_um)

    def unit_names(self):
        """NAME_1 to NAME_n; a device that is unit `number` of a series chain (one resistor of a string) has
        only that unit."""
        if self.number:
            return [f"{self.name}_{self.number}"]
        return [f"{self.name}_{index}" for index in range(1, self.units + 1)]

    def net(self, pin):
        for name, net in self.nets:
            if name == pin:
                return net
        raise KeyError(f"{self.name} has no pin {pin}")

    def pins(self):
        return [name for name, _ in self.nets]

    @property
    def d(self):
        return self.net("d")

    @property
    def g(self):
        return self.net("g")

    @property
    def s(self):
        return self.net("s")

    @property
    def b(self):
        return self.net("b")


def mos(name, kind, w_um, l_um, d, g, s, b, **options):
    return Device(name, kind, w_um, l_um, (("d", d), ("g", g), ("s", s), ("b", b)), **options)


@dataclass(frozen=True)
class Port:
    name: str
    direction: str

    def __post_init__(self):
        if self.direction not in ("in", "out", "inout"):
            raise ParameterError("port", f"{self.name} has direction {self.direction!r}")


@dataclass(frozen=True)
class Instance:
    """A signed-off cell placed in another: its name, the placed cell's model and the net on each port."""

    name: str
    cell: "Cell"
    nets: dict

    def __post_init__(self):
        missing = [port for port in self.cell.port_names() if port not in self.nets]
        if missing:
            raise ParameterError("port", f"{self.name} leaves ports {', '.join(missing)} of {self.cell.name} open")


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    about: str = ""
    instances: list = field(default_factory=list)

    def __post_init__(self):
        refuse_repeats("port", f"cell {self.name}", "port", self.port_names(),
                       after=f", in its ports {', '.join(self.port_names())}")
        # every unit and placed cell is an instance of the schematic, whose names SPICE reads without case
        refuse_repeats("device", f"cell {self.name}", "instance",
                       [unit for unit, _ in self.units()] + [instance.name for instance in self.instances])

    def port_names(self):
        return [port.name for port in self.ports]

    def nets(self):
        found = set(self.port_names())
        for device in self.devices:
            found.update(net for _, net in device.nets)
        for instance in self.instances:
            found.update(instance.nets.values())
        return sorted(found)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def units(self):
        """Every unit transistor as (unit name, device)."""
        for device in self.devices:
            for unit in device.unit_names():
                yield unit, device
