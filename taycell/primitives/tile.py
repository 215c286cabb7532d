from dataclasses import dataclass

from taycell.cell import Cell, Instance, Port
from taycell.errors import ParameterError
from taycell.kit import HV_NWELL_SPACE_NM
from taycell.layout import Layout, snap_up
from taycell.primitives.pair import InputPair, draw_pair
from taycell.primitives.ring import well_box
from taycell.registry import key, primitive

SIDES = (("XB", "B_"), ("XT", "T_"))


@primitive("tile")
@dataclass(frozen=True)
class WellTile:
    """Two instances of a signed-off pfet pair cell, one above the other at the HV nwell spacing, their rings
    joined on metal1."""

    name: str
    pair: InputPair = key("cell", "placed_pair")

    def __post_init__(self):
        if self.pair.ring_kind != "n" or self.pair.body != "rail" or self.pair.ring != "single":
            raise ParameterError("cell", f"the well tile needs a pfet pair in a single n ring on VDD, "
                                 f"not {self.pair.name}")

    def cell(self):
        inner = self.pair.cell()
        rail = self.pair.rail
        instances, ports = [], []
        for instance, prefix in SIDES:
            nets = {port: (port if port == rail else prefix + port) for port in inner.port_names()}
            instances.append(Instance(instance, inner, nets))
            ports += [Port(prefix + port.name, port.direction) for port in inner.ports if port.name != rail]
        ports.append(Port(rail, "inout"))
        return Cell(self.name, ports, instances=instances,
                    about=f"two {self.pair.name} cells at the HV nwell spacing")

    def draw(self, probe):
        rules = probe.rules()
        layout = Layout(self.name)

        # the pair as its own view draws it, for its ring and pins
        alone = Layout(self.pair.name)
        outer = draw_pair(self.pair, probe, alone, (0, 0), "")
        well = well_box(rules, "n", outer)
        ring_width = int(round(self.pair.ring_width_um * 1000))
        grow = outer[1] - well[1]
        gap = HV_NWELL_SPACE_NM
        step = snap_up(well[3] + gap + grow + ring_width)

        gds = f"$env(TAYCELL_GDS)/{self.pair.name}.gds"
        for (instance, prefix), y in zip(SIDES, (0, step)):
            layout.subcell(self.pair.name, instance, 0, y, gds)
            for pin in alone.pins:
                if pin.net == self.pair.rail and y:
                    continue
                rect = (pin.rect[0], pin.rect[1] + y, pin.rect[2], pin.rect[3] + y)
                layout.rect(pin.layer, *rect)
                layout.pin(pin.net if pin.net == self.pair.rail else prefix + pin.net, pin.layer, rect)

        # rings joined across the gap on metal1
        layout.rect("metal1", outer[0], outer[3] - ring_width, outer[0] + ring_width, outer[1] + step + ring_width)
        return layout
