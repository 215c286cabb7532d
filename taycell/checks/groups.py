"""Matched groups of the schematic, with the placed units that carry their names."""

from dataclasses import dataclass

from taycell.checks import Failure


def size_of(unit):
    """Model, W, L and fingers of a placed unit, as its generator cell draws it."""
    return (unit.unit.model, *unit.unit.size, unit.fingers)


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
        """Model, W, L and fingers of the group's placed units, one entry per distinct size."""
        return sorted({size_of(unit) for unit in self.layout_units()})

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
    """Groups in schematic order, each device with the placed units that are wired as its units."""
    groups = []
    for mark in matched_marks(record.schematic):
        members = [device for device in record.schematic if device.matched == mark]
        units, missing = {}, []
        for device in members:
            units[device.name] = record.placed(device.name)
            if len(units[device.name]) != len(device.units):
                missing.append(f"{len(units[device.name])} of the {len(device.units)} units of {device.name}")
        groups.append(Group(mark, members, units, missing))
    return groups
