from dataclasses import dataclass

from taycell.cell import Cell, Device, Port
from taycell.errors import ParameterError
from taycell.kit import device_kind
from taycell.layout import Layout
from taycell.primitives.ring import draw_ring
from taycell.registry import key, primitive
from taycell.primitives.rows import (LETTERS, RING_CLEAR_NM, STRAP_CLEAR_NM, STRAP_NM, STRAP_PITCH_NM, TRACK_NM,
                                     TRACK_PITCH_NM, VIA_END_NM, centred_row, on_grid, via1, via2)

RAIL = "VSS"


@dataclass(frozen=True)
class Resistor:
    """One resistor of a string: its name, its units in series, and the nets at its two ends."""

    name: str
    units: int
    start: str
    end: str


def chains(letters, resistors):
    """Column of each unit of every resistor, in the order of its series chain. A chain runs out through
    every other unit and back through the rest, so that both its ends lie at the same end of the row; the
    second of two mirrored resistors takes the mirror image of its partner's chain."""
    order = {}
    last = len(letters) - 1
    for index, resistor in enumerate(resistors):
        if index % 2 and resistors[index - 1].units == resistor.units:
            order[resistor.name] = [last - column for column in order[resistors[index - 1].name]]
            continue
        columns = [column for column, letter in enumerate(letters) if letter == LETTERS[index]]
        order[resistor.name] = columns[0::2] + columns[1::2][::-1]
    return order


def assign_tracks(segments, width):
    """Track of each (x1, x2) segment, so that segments on one track keep a track pitch apart. A segment and
    its mirror image about the row's middle (`width` the row's extent) share a track where they do not meet,
    so that mirrored resistors see the same wiring."""
    taken, tracks = [], {}

    def free(track, spans):
        return not any(used == track and a < b2 + TRACK_PITCH_NM and a2 + TRACK_PITCH_NM > b
                       for used, b, b2 in taken for a, a2 in spans)

    for key, (x1, x2) in sorted(segments.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        if key in tracks:
            continue
        mirror = next((other for other, span in segments.items()
                       if other != key and other not in tracks and span == (width - x2, width - x1)), None)
        together = mirror is not None and (x2 + TRACK_PITCH_NM <= width - x2 or width - x1 + TRACK_PITCH_NM <= x1)
        groups = [[key, mirror]] if together else [[key]] + ([[mirror]] if mirror else [])
        for names in groups:
            spans = [segments[name] for name in names]
            track = 0
            while not free(track, spans):
                track += 1
            for name in names:
                taken.append((track, *segments[name]))
                tracks[name] = track
    return tracks


@primitive("string")
@dataclass(frozen=True)
class ResistorString:
    """res_high_po units of one size in a row, each resistor's units in series and sharing the row's middle,
    with a tied-off dummy at both ends of the row, inside a p tap ring on VSS. Two neighbours of equal length
    in the list are mirrored into each other."""

    name: str
    device: str = key("device", "text")
    l_um: float = key("l", "positive")
    resistors: tuple = key("resistors", "resistors")
    ring_width_um: float = key("ring_width", "ring_width", 0.6)

    def __post_init__(self):
        kind = device_kind(self.device)
        if kind.family != "res":
            raise ParameterError("device", f"a resistor string takes a res_high_po device, not {self.device}")
        if not self.resistors:
            raise ParameterError("resistors", "a string needs at least one resistor")
        names = [resistor.name for resistor in self.resistors]
        if len(set(names)) != len(names):
            raise ParameterError("resistors", f"resistor names {names} repeat")
        for resistor in self.resistors:
            if isinstance(resistor.units, bool) or not isinstance(resistor.units, int) or resistor.units < 1:
                raise ParameterError("resistors", f"{resistor.name} needs a whole number of units of at least 1, "
                                     f"not {resistor.units!r}")
        self.pattern()
        self.cell()

    @property
    def kind(self):
        return device_kind(self.device)

    def pattern(self):
        return centred_row([resistor.units for resistor in self.resistors], parameter="resistors")

    def nodes(self, resistor):
        """The nets along a resistor's chain, from its start to its end."""
        inner = [f"{resistor.name}_{index}" for index in range(1, resistor.units)]
        return [resistor.start] + inner + [resistor.end]

    def cell(self):
        width = self.kind.min_w_um
        devices = []
        for resistor in self.resistors:
            nodes = self.nodes(resistor)
            for index in range(resistor.units):
                devices.append(Device(resistor.name, self.device, width, self.l_um,
                                      (("P", nodes[index]), ("M", nodes[index + 1]), ("B", RAIL)),
                                      matched="string", number=index + 1))
        devices.append(Device("RD", self.device, width, self.l_um, (("P", RAIL), ("M", RAIL), ("B", RAIL)),
                              units=2, dummy=True))
        ports = [Port(net, "inout") for resistor in self.resistors for net in (resistor.start, resistor.end)]
        ports.append(Port(RAIL, "inout"))
        return Cell(self.name, ports, devices,
                    about=f"res_high_po string of {', '.join(f'{r.name} {r.units}' for r in self.resistors)} units")

    def draw(self, probe):
        layout = Layout(self.name)
        draw_string(self, probe, layout)
        return layout


def draw_string(string, probe, layout):
    """Units in one row, series joints on metal2 above and below the row, ends on metal3 straps."""
    rules = probe.rules()
    unit, pitch = probe.resistor(string.device, string.kind.min_w_um, string.l_um)
    letters = string.pattern()
    ring_width = int(round(string.ring_width_um * 1000))
    columns = len(letters) + 2
    row_width = (columns - 1) * pitch + unit.width

    # joints: each resistor's chain turns at the bottom heads first, then the top ones
    top, bottom, labels = {}, {}, {}
    heads = {}
    order = chains(letters, string.resistors)
    for resistor in string.resistors:
        nodes = string.nodes(resistor)
        places = [(column + 1) * pitch + unit.width // 2 for column in order[resistor.name]]
        for index, (left, right) in enumerate(zip(places, places[1:])):
            side = bottom if index % 2 == 0 else top
            side[nodes[index + 1]] = (min(left, right), max(left, right))
            labels[nodes[index + 1]] = side
        heads[resistor.start] = ("top", places[0])
        heads[resistor.end] = ("top" if resistor.units % 2 == 0 else "bottom", places[-1])

    # ends run to straps outside the ring: the first resistor of a mirrored pair to the left, its partner right
    strap_x, left_index, right_index = {}, 0, 0
    for number, resistor in enumerate(string.resistors):
        right_side = number % 2 and string.resistors[number - 1].units == resistor.units
        for net in (resistor.start, resistor.end):
            side, x = heads[net]
            if right_side:
                strap_x[net] = row_width + RING_CLEAR_NM + ring_width + STRAP_CLEAR_NM + STRAP_NM // 2 \
                    + right_index * STRAP_PITCH_NM
                right_index += 1
            else:
                strap_x[net] = -RING_CLEAR_NM - ring_width - STRAP_CLEAR_NM - STRAP_NM // 2 \
                    - left_index * STRAP_PITCH_NM
                left_index += 1
            (top if side == "top" else bottom)[net] = (min(x, strap_x[net]), max(x, strap_x[net]))

    tracks = {side: assign_tracks(segments, row_width) for side, segments in (("top", top), ("bottom", bottom))}
    depth = {side: max(found.values(), default=-1) + 1 for side, found in tracks.items()}
    channel = {side: RING_CLEAR_NM + count * TRACK_PITCH_NM for side, count in depth.items()}
    row_y = channel["bottom"]
    inner = (-RING_CLEAR_NM, 0, row_width + RING_CLEAR_NM, row_y + unit.height + channel["top"])
    outer = draw_ring(layout, rules, "p", inner, ring_width)

    # units, dummies tied to the ring beside them
    params = string.kind.generator(string.kind.min_w_um, string.l_um)
    numbers = {resistor.name: iter(range(1, resistor.units + 1)) for resistor in string.resistors}
    for column, letter in enumerate("D" + letters + "D"):
        x = column * pitch
        if letter == "D":
            name = f"RD_{1 if column == 0 else 2}"
            layout.unit(name, string.kind.model, params, x, row_y)
            ring_side = (inner[0], x + unit.top[0]) if column == 0 else (x + unit.top[2], inner[2])
            for head in (unit.top, unit.bottom):
                layout.rect("metal1", ring_side[0], row_y + head[1], ring_side[1], row_y + head[3])
            continue
        resistor = string.resistors[LETTERS.index(letter)]
        layout.unit(f"{resistor.name}_{next(numbers[resistor.name])}", string.kind.model, params, x, row_y)

    # joints and end runs on metal2, reached from the heads by metal1 so that no track is crossed on metal2
    half = TRACK_NM // 2
    size = rules["via1_width"]
    for side, segments in (("top", top), ("bottom", bottom)):
        head = unit.top if side == "top" else unit.bottom
        for net, (x1, x2) in segments.items():
            y = track_y(side, tracks[side][net], row_y, unit.height)
            rect = (x1 - VIA_END_NM, y - half, x2 + VIA_END_NM, y + half)
            layout.rect("metal2", *rect)
            for x in (x1, x2):
                if x == strap_x.get(net):
                    continue
                reach = (row_y + head[1], y + size // 2) if side == "top" else (y - size // 2, row_y + head[3])
                layout.rect("metal1", x - size // 2, reach[0], x + size // 2, reach[1])
                via1(layout, rules, x, y)
            if net not in strap_x:
                layout.label(net, "metal2", rect)

    # straps
    low = outer[1] + ring_width
    high = outer[3] - ring_width
    for net, x in strap_x.items():
        side = "top" if net in top else "bottom"
        via2(layout, rules, x, track_y(side, tracks[side][net], row_y, unit.height))
        strap = (x - STRAP_NM // 2, low, x + STRAP_NM // 2, high)
        layout.rect("metal3", *strap)
        layout.pin(net, "metal3", strap)
    layout.pin(RAIL, "metal1", (outer[0], outer[1], outer[0] + ring_width, outer[3]))
    return outer


def track_y(side, track, row_y, height):
    """Centre of a joint track: track 0 is the nearest to the row, above it or below it."""
    offset = (track + 1) * TRACK_PITCH_NM - TRACK_NM // 2
    return on_grid(row_y + height + offset) if side == "top" else on_grid(row_y - offset)
