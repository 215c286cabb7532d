from dataclasses import dataclass, field

from taycell.errors import ParameterError
from taycell.kit import device_kind

TERMINALS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Device:
    """One schematic device, drawn as `units` equal unit transistors."""

    name: str
    kind: str
    w_um: float
    l_um: float
    d: str
    g: str
    s: str
    b: str
    units: int = 1
    dummy: bool = False
    matched: str = ""

    def __post_init__(self):
        kind = device_kind(self.kind)
        if not self.w_um >= kind.min_w_um:
            raise ParameterError("w", f"{self.w_um} um is below the {kind.name} minimum of {kind.min_w_um} um")
        if not self.l_um >= kind.min_l_um:
            raise ParameterError("l", f"{self.l_um} um is below the {kind.name} minimum of {kind.min_l_um} um")
        if not self.w_um <= kind.max_w_um:
            raise ParameterError("w", f"{self.w_um} um is above {kind.max_w_um:g} um, the edge of the largest "
                                 f"{kind.name} model bin of the kit")
        if not self.l_um <= kind.max_l_um:
            raise ParameterError("l", f"{self.l_um} um is above {kind.max_l_um:g} um, the edge of the largest "
                                 f"{kind.name} model bin of the kit")
        if self.units < 1:
            raise ParameterError("units", f"{self.name} needs at least one unit, not {self.units}")

    def unit_names(self):
        return [f"{self.name}_{index}" for index in range(1, self.units + 1)]

    def net(self, terminal):
        return getattr(self, terminal)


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

    def port_names(self):
        return [port.name for port in self.ports]

    def nets(self):
        found = set(self.port_names())
        for device in self.devices:
            found.update(device.net(terminal) for terminal in TERMINALS)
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
