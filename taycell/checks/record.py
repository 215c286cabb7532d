"""Everything the checks read of one cell, read once: the built GDS with its placed units, the schematic
with its marks, and Magic's extraction from signoff extract."""

from dataclasses import dataclass, field
from pathlib import Path

from taycell.checks.layout import LayoutRecord
from taycell.checks.netlists import read_extraction, read_schematic


@dataclass(frozen=True)
class Folders:
    gds: Path
    extracted: Path
    views: Path
    spice: Path


@dataclass(frozen=True)
class LayoutUnit:
    """A placed unit tied to the schematic unit of the same name: `unit` carries the schematic's model, size
    and nets, the rest comes from the GDS."""

    name: str
    device: str
    unit: object
    place: object
    frame: tuple
    area: object


def layout_name(unit_name):
    """The instance path that the layout gives a schematic unit: XB/XM1_1 is placed as XB/M1_1, because the
    kit symbols put an X before the name that the layout uses."""
    head, _, last = unit_name.rpartition("/")
    return f"{head}/{last[1:]}" if head else last[1:]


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

    def unit_of(self, schematic_unit):
        return self.units.get(layout_name(schematic_unit.name))

    def net(self, name):
        """A label of a placed cell (XB/VDD) named as the schematic names the net it is joined to."""
        return self.schematic.aliases.get(name, name)


def read_record(cell, folders):
    """Read the three inputs of a cell; a missing, unreadable or garbled one raises ToolError naming it."""
    schematic = read_schematic(folders.views / f"{cell}.sch", folders.spice / f"{cell}.spice", cell)
    extraction_path = folders.extracted / f"{cell}.spice"
    extraction = read_extraction(extraction_path, cell)
    layout = LayoutRecord(folders.gds / f"{cell}.gds")
    record = CellRecord(cell, schematic, extraction, extraction_path, layout)

    named = set()
    for device in schematic:
        for unit in device.units:
            name = layout_name(unit.name)
            named.add(name)
            placed = layout.units.get(name)
            if placed is None:
                record.unplaced.append(name)
                continue
            record.units[name] = LayoutUnit(name, device.name, unit, placed.place, placed.frame, placed.area)
    record.strangers = sorted(set(layout.units) - named)
    return record
