from dataclasses import dataclass

from taycell.cell import Cell, Port, mos
from taycell.errors import ParameterError
from taycell.layout import Layout, snap_up
from taycell.registry import key, primitive
from taycell.primitives.ring import (MosGroup, RING_NET, TAP, check_ring_option, draw_ring, pin_rings, rail_ports,
                                     second_ring, tap_bar)
from taycell.primitives.rows import (MAX_UNITS, RING_CLEAR_NM, Slot, build_straps, finish_tracks, on_grid, place_row,
                                     plan_row, route_row, strap_columns)

# a tap bar closer than this to the ring is widened to meet it, to avoid a sliver of tap space
MERGE_GAP_NM = 1000

# Tracks over the stripes, top to bottom, and on the gate pads (top, bottom). The order reads the same
# when the two sides are exchanged and the row is turned upside down, so D1 and D2 have the same
# neighbours, and every unit's gate meets its track on its own pad.
BODY_TRACKS = ["RAIL", "D1", "S", "D2", "RAIL"]
GATE_TRACKS = ("G2", "G1")

# straps outward from the ring: S on both sides
STRAPS_LEFT = ["G1", "D1", "S"]
STRAPS_RIGHT = ["G2", "D2", "S"]


def centroid_rows(units_per_side):
    """ABBA over BAAB: the first row and its complement, one letter per unit."""
    if units_per_side < 2 or units_per_side % 2:
        raise ParameterError("units", f"the ABBA pattern needs an even number of units per side "
                             f"of at least 2, not {units_per_side}")
    if units_per_side > MAX_UNITS:
        raise ParameterError("units", f"{units_per_side} units per side is more than the {MAX_UNITS} that one "
                             f"common-centroid group of this library holds")
    first = "".join("ABBA"[index % 4] for index in range(units_per_side))
    second = first.translate(str.maketrans("AB", "BA"))
    return [first, second]


@primitive("pair")
@dataclass(frozen=True)
class InputPair(MosGroup):
    """Two matched transistors in a common centroid, with end dummies, inside a guard ring."""

    name: str
    device: str = key("device", "text")
    w_um: float = key("w", "number")
    l_um: float = key("l", "number")
    units: int = key("units", "whole")
    ring_width_um: float = key("ring_width", "ring_width", 0.6)
    inner_um: tuple = key("inner", "inner", ())
    inner_keys: tuple = ("inner", "inner")
    body: str = key("body", "text", "rail")
    ring: str = key("ring", "text", "single")

    def __post_init__(self):
        if self.body not in ("rail", "source"):
            raise ParameterError("body", f"{self.body!r} is neither 'rail' nor 'source'")
        if self.body == "source" and self.kind.polarity != "p":
            raise ParameterError("body", f"only a pfet pair can sit in a well of its own, not {self.device}")
        check_ring_option(self.ring)
        self.pattern()
        self.cell()

    @property
    def rail(self):
        """The body net: the rail of the ring's well, or S for a pfet pair in a well of its own."""
        return "S" if self.body == "source" else RING_NET[self.ring_kind]

    def pattern(self):
        return centroid_rows(self.units)

    def cell(self):
        rail = self.rail
        size = dict(kind=self.device, w_um=self.w_um, l_um=self.l_um, b=rail)
        devices = [
            mos("M1", d="D1", g="G1", s="S", units=self.units, matched="pair", **size),
            mos("M2", d="D2", g="G2", s="S", units=self.units, matched="pair", **size),
            mos("MD", d=rail, g=rail, s=rail, units=4, dummy=True, **size),
        ]
        ports = [Port("D1", "inout"), Port("D2", "inout"), Port("G1", "in"), Port("G2", "in"), Port("S", "inout")]
        ports += [Port(net, "inout") for net in rail_ports(rail, self.ring_kind, self.ring)]
        return Cell(self.name, ports, devices,
                    about=f"{self.device} pair, {self.units} units of {self.w_um}/{self.l_um} um per side")

    def draw(self, probe):
        layout = Layout(self.name)
        draw_pair(self, probe, layout, (0, 0), "")
        return layout

    def place(self, probe, layout, origin, prefix):
        """Draw into another cell's layout; returns the ring's outer box."""
        return draw_pair(self, probe, layout, origin, prefix)


def fit_inner(pair, size, origin):
    """The ring's inner box, and the lower left corner of the content in it. The content fills its own box,
    or sits in the middle of the one asked for, if it fits."""
    ox, oy = origin
    if not pair.inner_um:
        return (ox, oy, ox + size[0], oy + size[1]), origin
    width_nm, height_nm = (snap_up(int(round(value * 1000))) for value in pair.inner_um)
    for key, asked, needed in ((pair.inner_keys[0], width_nm, size[0]), (pair.inner_keys[1], height_nm, size[1])):
        if asked < needed:
            raise ParameterError(key, f"the ring's inner box of {width_nm / 1000:g} x {height_nm / 1000:g} um "
                                 f"is smaller than its content, which needs at least "
                                 f"{size[0] / 1000:g} x {size[1] / 1000:g} um")
    corner = (ox + on_grid((width_nm - size[0]) // 2), oy + on_grid((height_nm - size[1]) // 2))
    return (ox, oy, ox + width_nm, oy + height_nm), corner


def frame(inner, content, ring_width, sides):
    """Tap between the content and a larger ring, on the given sides of the content ("bottom", "top",
    "left", "right"). A wide gap gets a contacted bar at the content, a narrow one is filled with tap
    up to the ring. Returns (rectangle, contacted) pieces."""
    pieces = []
    for side in sides:
        if side in ("bottom", "top"):
            low, high = (inner[1], content[1]) if side == "bottom" else (content[3], inner[3])
            span = (inner[0], inner[2])
        else:
            low, high = (inner[0], content[0]) if side == "left" else (content[2], inner[2])
            span = (content[1], content[3])
        if high <= low:
            continue
        if high - low < ring_width + MERGE_GAP_NM:
            band = (low, high)
        else:
            band = (high - ring_width, high) if side in ("bottom", "left") else (low, low + ring_width)
        rect = (span[0], band[0], span[1], band[1]) if side in ("bottom", "top") else \
            (band[0], span[0], band[1], span[1])
        pieces.append((rect, band[1] - band[0] >= ring_width))
    return pieces


def draw_pair(pair, probe, layout, origin, prefix):
    """Place the units row by row, then ring, tap bars and columns, tracks and straps. Pins carry `prefix`."""
    rules = probe.rules()
    unit = probe.device(pair.device, pair.w_um, pair.l_um)
    rows = pair.pattern()
    ring_width = int(round(pair.ring_width_um * 1000))
    plan = plan_row(len(rows[0]) + 2, unit, rules, ring_width)

    # rows, each between two tap bars
    pitch_y = unit.height + 2 * RING_CLEAR_NM + ring_width
    size = (plan.width + 2 * RING_CLEAR_NM, len(rows) * pitch_y - ring_width)
    inner, (cx, cy) = fit_inner(pair, size, origin)
    content = (cx, cy, cx + size[0], cy + size[1])
    row_y = [cy + RING_CLEAR_NM + index * pitch_y for index in range(len(rows))]
    outer = draw_ring(layout, rules, pair.ring_kind, inner, ring_width, content=content)
    edge = second_ring(layout, rules, pair.ring_kind, outer, ring_width) if pair.ring == "double" else outer
    pieces = [((inner[0], y - RING_CLEAR_NM - ring_width, inner[2], y - RING_CLEAR_NM), True) for y in row_y[1:]]
    pieces += [((cx + RING_CLEAR_NM + x1, cy, cx + RING_CLEAR_NM + x2, content[3]), True) for x1, x2 in plan.columns]
    pieces += frame(inner, content, ring_width, ("bottom", "top", "left", "right") if plan.columns else
                    ("bottom", "top"))
    for rect, contacted in pieces:
        if contacted:
            tap_bar(layout, pair.ring_kind, *rect)
        else:
            layout.rect(TAP[pair.ring_kind][0], *rect)

    # units and their tracks
    params = pair.kind.generator(pair.w_um, pair.l_um)
    numbers = {"A": iter(range(1, pair.units + 1)), "B": iter(range(1, pair.units + 1))}
    dummies = iter(range(1, 2 * len(rows) + 1))
    rail = "S" if pair.body == "source" else "RAIL"
    body_tracks = [rail if net == "RAIL" else net for net in BODY_TRACKS]
    routed = []
    for letters, y in zip(rows, row_y):
        slots = []
        for letter in "D" + letters + "D":
            if letter == "D":
                slots.append(Slot(f"{prefix}MD_{next(dummies)}", rail, rail, rail, dummy=True))
            else:
                side = "1" if letter == "A" else "2"
                slots.append(Slot(f"{prefix}M{side}_{next(numbers[letter])}", "S", "D" + side, "G" + side))
        placed = place_row(layout, pair.kind.model, params, plan, slots, cx + RING_CLEAR_NM, y)
        routed.append((placed, route_row(layout, rules, unit, placed, body_tracks, GATE_TRACKS)))

    # rail tracks land on the ring, the others run on to their straps
    straps = strap_columns(edge, STRAPS_LEFT, STRAPS_RIGHT)
    finish_tracks(layout, rules, [tracks for _, tracks in routed], rail, outer, ring_width, (inner[0], inner[2]),
                  straps)

    build_straps(layout, rules, straps, [tracks for _, tracks in routed], prefix)
    pin_rings(layout, pair.rail, pair.ring_kind, pair.ring, outer, edge, ring_width)
    return edge
