from dataclasses import dataclass

from taycell.cell import Cell, Device, Port
from taycell.errors import ParameterError
from taycell.kit import device_kind
from taycell.layout import Layout, snap_up
from taycell.primitives.ring import RING_NET, draw_ring, tap_bar

TRACK_NM = 400
TRACK_PITCH_NM = 800
STRAP_NM = 800
STRAP_PITCH_NM = 1400
STRAP_CLEAR_NM = 1000
RING_CLEAR_NM = 600
VIA_END_NM = 300


def via1(layout, x, y):
    """Via1 on a metal1 pad that reaches past the cut in y, as via.5a wants."""
    layout.centred("metal1", x, y, 260, 460)
    layout.centred("via1", x, y, 260, 260)


def centroid_rows(units_per_side):
    """ABBA over BAAB: the first row and its complement, one letter per unit."""
    if units_per_side < 2 or units_per_side % 2:
        raise ParameterError("units", f"the ABBA over BAAB pattern needs an even number of units per side "
                             f"of at least 2, not {units_per_side}")
    first = "".join("ABBA"[index % 4] for index in range(units_per_side))
    second = first.translate(str.maketrans("AB", "BA"))
    return [first, second]


@dataclass(frozen=True)
class InputPair:
    """Two matched transistors in a 2D common centroid, with end dummies, inside a guard ring."""

    name: str
    device: str
    w_um: float
    l_um: float
    units: int
    ring_width_um: float = 0.6
    inner_um: tuple = ()
    straps: str = "both"

    def __post_init__(self):
        self.pattern()
        if self.straps not in ("both", "left", "right"):
            raise ParameterError("straps", f"{self.straps!r} is not one of both, left, right")
        self.cell()

    @property
    def kind(self):
        return device_kind(self.device)

    @property
    def ring_kind(self):
        return "p" if self.kind.polarity == "n" else "n"

    @property
    def rail(self):
        return RING_NET[self.ring_kind]

    def pattern(self):
        return centroid_rows(self.units)

    def cell(self):
        rail = self.rail
        size = dict(kind=self.device, w_um=self.w_um, l_um=self.l_um, b=rail)
        devices = [
            Device("M1", d="D1", g="G1", s="S", units=self.units, matched="pair", **size),
            Device("M2", d="D2", g="G2", s="S", units=self.units, matched="pair", **size),
            Device("MD", d=rail, g=rail, s=rail, units=4, dummy=True, **size),
        ]
        ports = [Port("D1", "inout"), Port("D2", "inout"), Port("G1", "in"), Port("G2", "in"),
                 Port("S", "inout"), Port(rail, "inout")]
        return Cell(self.name, ports, devices,
                    about=f"{self.device} pair, {self.units} units of {self.w_um}/{self.l_um} um per side")

    def draw(self, probe):
        layout = Layout(self.name)
        draw_pair(self, probe, layout, (0, 0), "")
        return layout

    def place(self, probe, layout, origin, prefix):
        """Draw into another cell's layout; returns the ring's outer box."""
        return draw_pair(self, probe, layout, origin, prefix)


def draw_pair(pair, probe, layout, origin, prefix):
    """Place the units row by row, then ring, tap bar, tracks and straps. Pins carry `prefix`."""
    rules = probe.rules()
    unit = probe.device(pair.device, pair.w_um, pair.l_um)
    kind = pair.kind
    rows = pair.pattern()
    ox, oy = origin
    gap = snap_up(rules["diff_space"])
    pitch = unit.width + gap
    per_row = pair.units + 2
    row_width = per_row * pitch - gap
    ring_width = int(round(pair.ring_width_um * 1000))

    # tracks across the body, top to bottom
    nets = ["G1", "G2", "S", "D1", "D2", "RAIL"]
    body = unit.source[3] - unit.source[1]
    needed = (len(nets) - 1) * TRACK_PITCH_NM + TRACK_NM + 400
    if body < needed:
        raise ParameterError("w", f"{pair.w_um} um leaves {body} nm of stripe, and the pair's "
                             f"{len(nets)} tracks need {needed} nm")
    first_track = unit.source[1] + (body + (len(nets) - 1) * TRACK_PITCH_NM) // 2
    first_track -= first_track % 10

    # rows and the tap bar between them
    row_y = [RING_CLEAR_NM, 2 * RING_CLEAR_NM + unit.height + ring_width + RING_CLEAR_NM]
    bar_y = RING_CLEAR_NM + unit.height + RING_CLEAR_NM
    inner = (ox, oy, ox + row_width + 2 * RING_CLEAR_NM, oy + row_y[1] + unit.height + RING_CLEAR_NM)
    content = inner
    if pair.inner_um:
        width_nm, height_nm = (snap_up(int(round(value * 1000))) for value in pair.inner_um)
        inner = (ox, oy, ox + width_nm, oy + height_nm)

    outer = draw_ring(layout, rules, pair.ring_kind, inner, ring_width, content=content)
    tap_bar(layout, pair.ring_kind, outer[0], oy + bar_y, outer[2], oy + bar_y + ring_width)

    straps_left = {"both": ["G1", "D1", "S"], "left": ["G1", "G2", "S", "D1", "D2"], "right": []}[pair.straps]
    straps_right = {"both": ["G2", "D2"], "left": [], "right": ["G1", "G2", "S", "D1", "D2"]}[pair.straps]
    strap_x = {}
    for index, net in enumerate(straps_left):
        strap_x[net] = outer[0] - STRAP_CLEAR_NM - STRAP_NM // 2 - index * STRAP_PITCH_NM
    for index, net in enumerate(straps_right):
        strap_x[net] = outer[2] + STRAP_CLEAR_NM + STRAP_NM // 2 + index * STRAP_PITCH_NM

    units = {"A": iter(range(1, pair.units + 1)), "B": iter(range(1, pair.units + 1))}
    dummies = iter(range(1, 5))
    track_span = {}
    params = ("w", f"{pair.w_um:g}", "l", f"{pair.l_um:g}", "nf", 1, "guard", 0)

    for row_index, letters in enumerate(rows):
        base_y = oy + row_y[row_index]
        track_y = {net: base_y + first_track - index * TRACK_PITCH_NM for index, net in enumerate(nets)}
        for column, letter in enumerate("D" + letters + "D"):
            x = ox + RING_CLEAR_NM + column * pitch
            if letter == "D":
                name, gate, source, drain = f"MD_{next(dummies)}", "RAIL", "RAIL", "RAIL"
            else:
                side = "1" if letter == "A" else "2"
                name = f"M{side}_{next(units[letter])}"
                gate, source, drain = "G" + side, "S", "D" + side
            layout.unit(prefix + name, kind.model, params, x, base_y)

            for net, stripe in ((source, unit.source), (drain, unit.drain)):
                via_x = x + (stripe[0] + stripe[2]) // 2
                via1(layout, via_x, track_y[net])
                track_span.setdefault((row_index, net), []).append(via_x)

            pad = unit.gate_top
            gate_x = x + (pad[0] + pad[2]) // 2
            gate_x -= gate_x % 10
            stub_bottom = track_y[gate] - 230
            layout.rect("metal1", gate_x - 150, stub_bottom, gate_x + 150, base_y + pad[3])
            via1(layout, gate_x, track_y[gate])
            track_span.setdefault((row_index, gate), []).append(gate_x)

        # rail track lands on the ring on both sides
        for ring_x in (outer[0] + ring_width // 2, outer[2] - ring_width // 2):
            ring_x -= ring_x % 10
            via1(layout, ring_x, track_y["RAIL"])
            track_span[(row_index, "RAIL")].append(ring_x)

        for net in nets:
            xs = track_span[(row_index, net)]
            if net in strap_x:
                xs.append(strap_x[net])
                layout.centred("via2", strap_x[net], track_y[net], 280, 280)
            half = TRACK_NM // 2
            layout.rect("metal2", min(xs) - VIA_END_NM, track_y[net] - half, max(xs) + VIA_END_NM,
                        track_y[net] + half)

    for net, x in strap_x.items():
        ys = [oy + row_y[row] + first_track - nets.index(net) * TRACK_PITCH_NM for row in (0, 1)]
        strap = (x - STRAP_NM // 2, min(ys) - 400, x + STRAP_NM // 2, max(ys) + 400)
        layout.rect("metal3", *strap)
        layout.pin(prefix + net, "metal3", strap)

    layout.pin(pair.rail, "metal1", (outer[0], outer[1], outer[0] + ring_width, outer[3]))
    return outer
