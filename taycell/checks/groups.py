"""Matched groups of the schematic, with the placed units that carry their names."""

from dataclasses import dataclass

from taycell.checks import Failure


@dataclass
class Group:
    name: str
    devices: list
    units: dict
    missing: list

    @property
    def family(self):
        return self.devices[0].first.family

    @property
    def body(self):
        return self.devices[0].first.terminals().get("b")

    def sizes(self):
        """Model, W and L of the group's units, one entry per distinct size."""
        return sorted({(unit.model, *unit.size) for device in self.devices for unit in device.units})

    def layout_units(self):
        return [unit for found in self.units.values() for unit in found]


def matched_marks(schematic):
    """The matched marks of the schematic in their order; a schematic without one fails."""
    marks = []
    for device in schematic:
        if device.matched and device.matched not in marks:
            marks.append(device.matched)
    if not marks:
        raise Failure("the schematic names no matched group")
    return marks


def matched_groups(record):
    """Groups in schematic order, each device with the placed units of its own unit names."""
    groups = []
    for mark in matched_marks(record.schematic):
        members = [device for device in record.schematic if device.matched == mark]
        units, missing = {}, []
        for device in members:
            units[device.name] = []
            for unit in device.units:
                placed = record.unit_of(unit)
                if placed is None:
                    missing.append(unit.name)
                else:
                    units[device.name].append(placed)
        groups.append(Group(mark, members, units, missing))
    return groups
