"""Matched groups of the schematic, tied to the layout units that carry their nets."""

from collections import Counter
from dataclasses import dataclass

from taycell.checks import Failure


@dataclass
class Group:
    name: str
    devices: list
    units: dict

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


def matched_groups(schematic, layout):
    """Groups in schematic order, each device with the layout units that match its own.

    A layout unit belongs to a schematic unit when model, size and nets agree, with source and drain, or the
    two ends of a resistor, as an unordered pair. Unlabelled nets are unknown, so a unit on one never matches.
    """
    marks = matched_marks(schematic)

    for device in (device for device in schematic if device.matched):
        signatures = {unit.signature() for unit in device.units}
        twins = [other.name for other in schematic
                 if other is not device and signatures & {unit.signature() for unit in other.units}]
        if twins:
            raise Failure(f"{device.name} and {twins[0]} have the same model, size and nets, so the layout cannot "
                          f"tell their units apart")

    unknown = sum(1 for item in layout if None in item.unit.terminals().values())
    groups = []
    for mark in marks:
        members = [device for device in schematic if device.matched == mark]
        units = {}
        for device in members:
            wanted = Counter(unit.signature() for unit in device.units)
            found = [item for item in layout if item.unit.signature() in wanted]
            have = Counter(item.unit.signature() for item in found)
            if have != wanted:
                hint = f" ({unknown} layout units have an unlabelled terminal net)" if unknown else ""
                raise Failure(f"the layout has {len(found)} devices with the model, size and nets of {device.name}, "
                              f"and the schematic has {len(device.units)} units{hint}")
            units[device.name] = found
        groups.append(Group(mark, members, units))
    return groups
