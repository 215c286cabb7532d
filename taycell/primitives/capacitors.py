from dataclasses import dataclass

from taycell.cell import Cell, Device, Port, refuse_repeats, refuse_taken, spice_name
from taycell.errors import ParameterError
from taycell.kit import device_kind
from taycell.layout import Layout
from taycell.primitives.rows import LETTERS, centred_row, on_grid
from taycell.registry import key, primitive

RAIL = "VSS"
# the device of the dummy units, whose units are CD_1, CD_2, ...
DUMMIES = "CD"
# wide enough for via4, the widest cut of the stack (1.18 um)
BUS_NM = 1200
# capm.11 keeps unrelated metal3 1.34 um from a MIM plate, which sits 0.2 um inside its own metal3
BUS_CLEAR_NM = 1200
BUS_SPACE_NM = 600
STUB_NM = 1000
STRAP_PITCH_NM = 3200
STRAP_CLEAR_NM = 2000
UNIT_GAP_NM = 1200


@dataclass(frozen=True)
class Capacitor:
    """One capacitor of an array: its name, units, and the nets of its top (c0) and bottom (c1) plates."""

    name: str
    units: int
    top: str
    bottom: str


@primitive("array")
@dataclass(frozen=True)
class CapacitorArray:
    """cap_mim_m3_1 units of one size in a grid: one capacitor, or two in a common centroid that reads the
    same turned half a turn with the two exchanged, inside a ring of dummy units whose plates are on VSS.
    Top plates run on metal4 over bottom plates on metal3 in the channels between rows, each capacitor on
    its own half of a channel, and join on metal5 straps beside the array, so nothing else crosses it."""

    name: str
    w_um: float = key("w", "positive")
    l_um: float = key("l", "positive")
    capacitors: tuple = key("capacitors", "capacitors")
    rows: int = key("rows", "whole", 1)
    device: str = "cap_mim_m3_1"

    def __post_init__(self):
        if device_kind(self.device).family != "cap":
            raise ParameterError("device", f"a capacitor array takes cap_mim_m3_1, not {self.device}")
        if not 1 <= len(self.capacitors) <= 2:
            raise ParameterError("capacitors", f"an array holds one or two capacitors, not {len(self.capacitors)}")
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise ParameterError("rows", f"rows must be a whole number of at least 1, not {self.rows!r}")
        for capacitor in self.capacitors:
            if isinstance(capacitor.units, bool) or not isinstance(capacitor.units, int) or capacitor.units < 1:
                raise ParameterError("capacitors", f"{capacitor.name} needs a whole number of units of at least 1, "
                                     f"not {capacitor.units!r}")
            if capacitor.units % self.rows:
                raise ParameterError("rows", f"{capacitor.name}'s {capacitor.units} units do not fill {self.rows} "
                                     f"rows evenly")
        if len(self.capacitors) == 2 and self.capacitors[0].units != self.capacitors[1].units:
            raise ParameterError("capacitors", "two capacitors of an array must have the same number of units")
        self.check_plates()
        self.pattern()
        self.cell()

    @property
    def kind(self):
        return device_kind(self.device)

    def check_plates(self):
        """Every capacitor on a name of its own and every plate on a net of its own, none on the rail of the
        dummy units. Names and nets are compared without case, because SPICE reads C1 and c1 as one device
        and C1T and c1t as one net."""
        names = [capacitor.name for capacitor in self.capacitors]
        refuse_repeats("capacitors", f"cell {self.name}", "capacitor", names)
        refuse_taken("capacitors", f"cell {self.name}", "capacitor", names, DUMMIES, "the array's dummy units")
        plates = {}
        for capacitor in self.capacitors:
            for plate, net in (("top", capacitor.top), ("bottom", capacitor.bottom)):
                if spice_name(net) == spice_name(RAIL):
                    raise ParameterError("capacitors", f"{capacitor.name}'s {plate} plate is on {net}, the rail of "
                                         f"the dummy units")
                if spice_name(net) in plates:
                    other, spelled = plates[spice_name(net)]
                    raise ParameterError("capacitors", f"{other} and {capacitor.name}'s {plate} plate are both on "
                                         f"net {spelled}" + ("" if net == spelled else f" (spelled {net})"))
                plates[spice_name(net)] = (f"{capacitor.name}'s {plate} plate", net)

    def pattern(self):
        """The letters of one row of the core; every row of the core is alike."""
        return centred_row([capacitor.units // self.rows for capacitor in self.capacitors], parameter="capacitors")

    def cell(self):
        devices = [Device(capacitor.name, self.device, self.w_um, self.l_um,
                          (("c0", capacitor.top), ("c1", capacitor.bottom)), units=capacitor.units,
                          matched="array")
                   for capacitor in self.capacitors]
        columns = len(self.pattern()) + 2
        devices.append(Device(DUMMIES, self.device, self.w_um, self.l_um, (("c0", RAIL), ("c1", RAIL)),
                              units=2 * columns + 2 * self.rows, dummy=True))
        ports = [Port(net, "inout") for capacitor in self.capacitors for net in (capacitor.top, capacitor.bottom)]
        ports.append(Port(RAIL, "inout"))
        return Cell(self.name, ports, devices,
                    about=f"cap_mim_m3_1 array of {', '.join(f'{c.name} {c.units}' for c in self.capacitors)} "
                          f"units of {self.w_um}/{self.l_um} um")

    def draw(self, probe):
        layout = Layout(self.name)
        draw_array(self, probe, layout)
        return layout


def plate_runs(array, capacitor):
    """Layer, net and way into the channels of each plate of a capacitor."""
    # Both plates of a capacitor run the same way. A top-plate bus then lies over its own bottom-plate bus
    # and never over the other capacitor's, which goes to another node of the amplifier.
    way = "up" if capacitor is array.capacitors[0] else "down"
    return (("metal4", capacitor.top, way), ("metal3", capacitor.bottom, way))


def bus_plan(array):
    """The (layer, net) plates on each half of every channel, keyed by (channel, half). Channel k lies above
    row k of the grid, whose rows 0 and rows + 1 hold dummies. A plate running up takes the low half of the
    channel above its row, and one running down the high half of the channel below."""
    plan = {}
    for row in range(1, array.rows + 1):
        for letter in array.pattern():
            capacitor = array.capacitors[LETTERS.index(letter)]
            for layer, net, way in plate_runs(array, capacitor):
                place = (row, "low") if way == "up" else (row - 1, "high")
                plan.setdefault(place, set()).add((layer, net))
    return plan


def draw_array(array, probe, layout):
    """Units on a grid with channels between the rows, a ring of dummies, buses and metal5 straps."""
    unit = probe.device(array.device, array.w_um, array.l_um)
    rules = probe.rules()
    via3, via4, strap_width = rules["via3_width"], rules["via4_width"], rules["m5_width"]
    letters = array.pattern()
    columns, rows = len(letters) + 2, array.rows + 2
    pitch_x = unit.width + UNIT_GAP_NM
    channel = 2 * BUS_NM + 2 * BUS_CLEAR_NM + BUS_SPACE_NM
    pitch_y = unit.height + channel
    width = (columns - 1) * pitch_x + unit.width
    params = array.kind.generator(array.w_um, array.l_um)
    first, second = (array.capacitors + (None,))[:2]

    buses = {}

    def bus(net, layer, y, x1, x2, side="both"):
        """A bus at y: across the array to the straps of its net, or from a row-end dummy out to one side."""
        span = buses.setdefault((net, layer, y, side), [x1, x2])
        span[0], span[1] = min(span[0], x1), max(span[1], x2)

    counts = {capacitor.name: iter(range(1, capacitor.units + 1)) for capacitor in array.capacitors}
    dummies = iter(range(1, 2 * columns + 2 * array.rows + 1))
    top_y = (rows - 1) * pitch_y + unit.height
    vss_low = on_grid(-BUS_CLEAR_NM - BUS_NM // 2)
    vss_high = on_grid(top_y + BUS_CLEAR_NM + BUS_NM // 2)
    for row in range(rows):
        y = row * pitch_y
        for column in range(columns):
            x = column * pitch_x
            flipped = 2 * column >= columns
            edge_row = row in (0, rows - 1)
            edge = edge_row or column in (0, columns - 1)
            capacitor = None if edge else array.capacitors[LETTERS.index(letters[column - 1])]
            name = f"{DUMMIES}_{next(dummies)}" if edge else f"{capacitor.name}_{next(counts[capacitor.name])}"
            layout.unit(name, array.kind.model, params, x, y, flipped)

            plate = (x + unit.width - unit.top[2], x + unit.width - unit.top[0]) if flipped else \
                (x + unit.top[0], x + unit.top[2])
            middle = on_grid((plate[0] + plate[1]) // 2)
            stub = (middle - STUB_NM // 2, middle + STUB_NM // 2)
            if edge_row:
                # dummies of the outer rows reach VSS buses above and below the array
                target = vss_low if row == 0 else vss_high
                for layer, start in (("metal4", y + unit.top[1 if row == 0 else 3]),
                                     ("metal3", y if row == 0 else y + unit.height)):
                    layout.rect(layer, stub[0], min(start, target), stub[1], max(start, target))
                    bus(RAIL, layer, target, stub[0], stub[1])
                continue
            if edge:
                # dummies at the row ends reach the VSS straps beside the array
                outward = -1 if column == 0 else 1
                level = y + unit.height // 2
                for layer, box in (("metal4", plate), ("metal3", (x, x + unit.width))):
                    reach = box[0] if outward < 0 else box[1]
                    band = (level - STUB_NM // 2, level + STUB_NM // 2) if layer == "metal4" else \
                        (y + unit.top[1], y + unit.top[1] + STUB_NM)
                    bus(RAIL, layer, on_grid((band[0] + band[1]) // 2), reach, reach,
                        "left" if outward < 0 else "right")
                continue

            for layer, net, way in plate_runs(array, capacitor):
                # low track near the row below the channel, high track near the row above
                if way == "up":
                    track = y + unit.height + BUS_CLEAR_NM + BUS_NM // 2
                    start = y + (unit.top[3] if layer == "metal4" else unit.height)
                else:
                    track = y - BUS_CLEAR_NM - BUS_NM // 2
                    start = y + (unit.top[1] if layer == "metal4" else 0)
                track = on_grid(track)
                layout.rect(layer, stub[0], min(start, track), stub[1], max(start, track))
                bus(net, layer, track, stub[0], stub[1])

    # straps: the first capacitor and VSS to the left, the second and VSS to the right. A capacitor's top
    # strap must stay inside its bottom strap, because the metal4 top-plate bus shares a track with the
    # bottom-plate bus and would run into the metal4 pad of that bus's via stack.
    left = [RAIL, first.top, first.bottom]
    right = [RAIL] + ([second.top, second.bottom] if second else [])
    strap_x = {}
    for index, net in enumerate(left):
        strap_x.setdefault(net, []).append(-STRAP_CLEAR_NM - strap_width // 2 - index * STRAP_PITCH_NM)
    for index, net in enumerate(right):
        strap_x.setdefault(net, []).append(width + STRAP_CLEAR_NM + strap_width // 2 + index * STRAP_PITCH_NM)

    # buses run across the whole array and on to their straps, with via stacks there
    low, high = vss_low - BUS_NM, vss_high + BUS_NM
    for (net, layer, y, side), (x1, x2) in sorted(buses.items()):
        straps = [x for x in strap_x[net] if side == "both" or (x < 0) == (side == "left")]
        xs = ([0, width] if side == "both" else []) + [x1, x2] + straps
        layout.rect(layer, min(xs) - (strap_width // 2 if min(xs) < 0 else 0), y - BUS_NM // 2,
                    max(xs) + (strap_width // 2 if max(xs) > width else 0), y + BUS_NM // 2)
        for x in straps:
            if layer == "metal3":
                layout.centred("via3", x, y, via3, via3)
                layout.centred("metal4", x, y, via4, via4)
            layout.centred("via4", x, y, via4, via4)
    pinned = set()
    for net, places in strap_x.items():
        for x in places:
            strap = (x - strap_width // 2, low, x + strap_width // 2, high)
            layout.rect("metal5", *strap)
            if net not in pinned:
                layout.pin(net, "metal5", strap)
                pinned.add(net)
    return (min(min(places) for places in strap_x.values()) - strap_width, low,
            max(max(places) for places in strap_x.values()) + strap_width, high)
