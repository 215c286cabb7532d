"""Everything the checks read of one cell, read once: the built GDS with its placed units, the schematic
with its marks, and Magic's extraction from signoff extract."""

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from taycell.checks import Failure
from taycell.checks.layout import LayoutRecord
from taycell.checks.netlists import net_key, read_extraction, read_schematic
from taycell.checks.trace import Conductors, compare, name_nets, unit_terminals, wired_unit

# the conductor under each label layer
LABEL_CONDUCTORS = {"li": "li", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}


@dataclass(frozen=True)
class Folders:
    gds: Path
    extracted: Path
    views: Path
    spice: Path


@dataclass(frozen=True)
class LayoutUnit:
    """A placed unit as the layout draws and wires it. `unit` is the netlist unit with the nets that the
    layout joins to its terminals and the size that its generator cell draws, and `device` is the schematic
    device whose units have those nets and that size, or "" where none has. The name is the instance path,
    which only messages use."""

    name: str
    device: str
    unit: object
    place: object
    frame: tuple
    area: object
    orientation: str
    fingers: int


@dataclass
class CellRecord:
    name: str
    schematic: object
    extraction: object
    extraction_path: Path
    layout: LayoutRecord
    units: dict = field(default_factory=dict)
    unplaced: list = field(default_factory=list)
    strangers: list = field(default_factory=list)

    def net(self, name):
        """A label of a placed cell (XB/VDD) named as the schematic names the net it is joined to."""
        return self.schematic.aliases.get(name, name)

    def placed(self, device):
        return [unit for unit in self.units.values() if unit.device == device]


def label_keys(record, conductors):
    """The key of the net that the labels on each traced net name; two names on one net fail."""
    keys = {}
    for label in record.layout.labels:
        point = db.Point(label.x, label.y)
        cluster = conductors.net_at(LABEL_CONDUCTORS[label.layer], point)
        if cluster is None:
            continue
        key = net_key(record.net(label.text))
        if keys.setdefault(cluster, key) != key:
            raise Failure(f"labels {keys[cluster]} and {key} lie on one net of the layout")
    return keys


def shown_names(record, names):
    """Each net key as the schematic spells the net, or as the label or Magic's extraction does."""
    shown = {}
    for label in record.layout.labels:
        shown.setdefault(net_key(record.net(label.text)), record.net(label.text))
    for device in record.schematic:
        for net in device.nets():
            shown[net_key(net)] = net
    return {cluster: shown.get(key, key) for cluster, key in names.items()}


def schematic_devices(schematic):
    """The schematic device of each unit signature. Two matched devices with the same nets and size could
    not be told apart in the layout, which fails; unmatched ones (dummies) share their units."""
    found = defaultdict(list)
    for device in schematic:
        for unit in device.units:
            key = unit.moved(net_key).signature()
            if device not in found[key]:
                found[key].append(device)
    for devices in found.values():
        if len(devices) > 1 and any(device.matched for device in devices):
            raise Failure(f"devices {', '.join(device.name for device in devices)} of the schematic have the same "
                          f"nets and size, so the layout cannot tell their units apart")
    return {key: devices[0].name for key, devices in found.items()}


def read_record(cell, folders):
    """Read the three inputs of a cell and tie every placed unit to its device by the nets it is wired to.
    A missing, unreadable or garbled input raises ToolError naming it, and a layout whose traced units
    differ from Magic's extraction raises Failure."""
    schematic = read_schematic(folders.views / f"{cell}.sch", folders.spice / f"{cell}.spice", cell)
    extraction_path = folders.extracted / f"{cell}.spice"
    extraction = read_extraction(extraction_path, cell)
    layout = LayoutRecord(folders.gds / f"{cell}.gds")
    record = CellRecord(cell, schematic, extraction, extraction_path, layout)

    # nets of every placed unit, named by label or by Magic's extraction
    conductors = Conductors(layout.layout, layout.top)
    labels = label_keys(record, conductors)
    terminals = {path: unit_terminals(conductors, unit, unit.drawn.polarity) for path, unit in layout.units.items()}
    traced = []
    for path, unit in layout.units.items():
        traced += [((unit.family, unit.model, unit.size), terminals[path])] * unit.drawn.fingers
    names = name_nets(traced, labels, extraction, extraction_path)
    compare(traced, names, extraction, extraction_path)
    shown = shown_names(record, names)

    # each placed unit is a unit of the schematic device that has its nets and size
    devices = schematic_devices(schematic)
    for path, unit in layout.units.items():
        wired = wired_unit(unit, terminals[path], shown.__getitem__)
        device = devices.get(wired.moved(net_key).signature(), "")
        record.units[path] = LayoutUnit(path, device, wired, unit.place, unit.frame, unit.area, unit.orientation,
                                        unit.drawn.fingers)
        if not device:
            record.strangers.append(f"{path} ({wired.text()})")

    counted = defaultdict(int)
    for device in schematic:
        for unit in device.units:
            counted[devices[unit.moved(net_key).signature()]] += 1
    for device, expected in counted.items():
        placed = len(record.placed(device))
        if placed != expected:
            record.unplaced.append(f"{placed} of the {expected} units of {device}")
    return record
