from dataclasses import dataclass, replace

from taycell.cell import Cell, Port
from taycell.errors import ParameterError
from taycell.kit import HV_NWELL_SPACE_NM
from taycell.layout import Layout, snap_up
from taycell.primitives.pair import InputPair
from taycell.primitives.ring import well_box


@dataclass(frozen=True)
class WellTile:
    """Two n-ring pair groups, one above the other at the HV nwell spacing, rings joined on metal1."""

    name: str
    pair: InputPair

    def __post_init__(self):
        if self.pair.ring_kind != "n":
            raise ParameterError("device", f"the well tile needs a pfet pair in an n ring, not {self.pair.device}")

    def sides(self):
        return (("B_", replace(self.pair, name="B")), ("T_", replace(self.pair, name="T")))

    def cell(self):
        devices, ports = [], []
        rail = self.pair.rail
        for prefix, pair in self.sides():
            inner = pair.cell()
            for device in inner.devices:
                nets = {terminal: (net if net == rail else prefix + net)
                        for terminal, net in (("d", device.d), ("g", device.g), ("s", device.s), ("b", device.b))}
                devices.append(replace(device, name=prefix + device.name,
                                       matched=prefix + device.matched if device.matched else "", **nets))
            ports += [Port(prefix + port.name, port.direction) for port in inner.ports if port.name != rail]
        ports.append(Port(rail, "inout"))
        return Cell(self.name, ports, devices, about=f"two {self.pair.device} pair groups at the HV nwell spacing")

    def draw(self, probe):
        rules = probe.rules()
        layout = Layout(self.name)
        (lower_prefix, lower), (upper_prefix, upper) = self.sides()
        lower_outer = lower.place(probe, layout, (0, 0), lower_prefix)
        lower_well = well_box(rules, "n", lower_outer)
        ring_width = int(round(self.pair.ring_width_um * 1000))
        grow = lower_outer[1] - lower_well[1]
        gap = HV_NWELL_SPACE_NM
        upper_outer = upper.place(probe, layout, (0, snap_up(lower_well[3] + gap + grow + ring_width)), upper_prefix)

        # rings joined across the gap on metal1
        layout.rect("metal1", lower_outer[0], lower_outer[3] - ring_width, lower_outer[0] + ring_width,
                    upper_outer[1] + ring_width)
        return layout
