"""Matched groups of the schematic, tied to the layout devices that carry their nets."""

from dataclasses import dataclass

from taycell.checks import Failure


@dataclass
class Group:
    name: str
    devices: list
    units: dict

    @property
    def body(self):
        return self.devices[0].first.b

    def sizes(self):
        """Model, W and L of the group's units, one entry per distinct size."""
        return sorted({(device.first.model, device.first.w, device.first.l) for device in self.devices})

    def layout_units(self):
        return [unit for found in self.units.values() for unit in found]


def matched_groups(schematic, layout):
    """Groups in schematic order, each device with the layout devices that match its units.

    A layout device belongs to a schematic device when model, W, L, gate, body and the unordered pair of
    source and drain agree. Unlabelled nets are unknown, so a unit on one never matches.
    """
    marks = []
    for device in schematic:
        if device.matched and device.matched not in marks:
            marks.append(device.matched)
    if not marks:
        raise Failure("the schematic names no matched group")

    unknown = sum(1 for item in layout if None in (item.transistor.d, item.transistor.g, item.transistor.s,
                                                   item.transistor.b))
    groups = []
    for mark in marks:
        members = [device for device in schematic if device.matched == mark]
        units = {}
        for device in members:
            signature = device.first.signature()
            twins = [other.name for other in schematic
                     if other is not device and other.first.signature() == signature]
            if twins:
                raise Failure(f"{device.name} and {twins[0]} have the same model, size and nets, so the layout "
                              f"cannot tell their units apart")
            found = [item for item in layout if item.transistor.signature() == signature]
            if len(found) != len(device.units):
                hint = f" ({unknown} layout devices have an unlabelled terminal net)" if unknown else ""
                raise Failure(f"the layout has {len(found)} devices with the model, size and nets of {device.name}, "
                              f"and the schematic has {len(device.units)} units{hint}")
            units[device.name] = found
        groups.append(Group(mark, members, units))
    return groups
