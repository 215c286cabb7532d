from dataclasses import dataclass

from taycell.cell import Cell, Device, Port
from taycell.errors import ParameterError
from taycell.kit import TAP_REACH_NM, device_kind
from taycell.layout import Layout, snap_up
from taycell.primitives.ring import RING_NET, draw_ring, tap_bar

TRACK_NM = 400
TRACK_PITCH_NM = 800
STRAP_NM = 800
STRAP_PITCH_NM = 1400
STRAP_CLEAR_NM = 1000
RING_CLEAR_NM = 600
VIA_END_NM = 300

# Magic's LU.2 and LU.3 layers are grown and shrunk on a coarse grid, so we keep this much in hand
REACH_MARGIN_NM = 1000

# a larger group is split into several devices by the block that needs it
MAX_UNITS = 64

# a tap bar closer than this to the ring is widened to meet it, to avoid a sliver of tap space
MERGE_GAP_NM = 1000


def via1(layout, x, y):
    """Via1 on a metal1 pad that reaches past the cut in y, as via.5a wants."""
    layout.centred("metal1", x, y, 260, 460)
    layout.centred("via1", x, y, 260, 260)


def centroid_rows(units_per_side, rows=2):
    """ABBA over BAAB in two rows, or ABBA... in one row: one letter per unit."""
    if units_per_side < 2 or units_per_side % 2:
        raise ParameterError("units", f"the ABBA pattern needs an even number of units per side "
                             f"of at least 2, not {units_per_side}")
    if units_per_side > MAX_UNITS:
        raise ParameterError("units", f"{units_per_side} units per side is more than the {MAX_UNITS} that one "
                             f"common-centroid group of this library holds")
    if rows == 1:
        return ["".join("ABBA"[index % 4] for index in range(2 * units_per_side))]
    first = "".join("ABBA"[index % 4] for index in range(units_per_side))
    second = first.translate(str.maketrans("AB", "BA"))
    return [first, second]


@dataclass(frozen=True)
class RowPlan:
    """Left edges of the devices of one row and the tap columns between them, from the row's start (nm)."""

    xs: tuple
    columns: tuple
    width: int


def spread(count, segments):
    """Split `count` devices into `segments` runs that read the same from either end where they can."""
    base, extra = divmod(count, segments)
    sizes = [base] * segments
    if extra % 2 and segments % 2:
        sizes[segments // 2] += 1
        extra -= 1
    for index in range(extra // 2):
        sizes[index] += 1
        sizes[-1 - index] += 1
    if extra % 2:
        sizes[extra // 2] += 1
    return sizes


def reach_nm():
    return TAP_REACH_NM - REACH_MARGIN_NM


def plan_row(count, unit, rules, column_width, clear=RING_CLEAR_NM):
    """Place `count` devices at the diffusion pitch, with tap columns where the bars above and below
    do not reach the middle of a unit."""
    gap = snap_up(rules["diff_space"])
    pitch = unit.width + gap
    if unit.height // 2 + clear <= reach_nm():
        xs = tuple(index * pitch for index in range(count))
        return RowPlan(xs, (), xs[-1] + unit.width)

    most = (2 * (reach_nm() - clear) + gap) // pitch
    if most < 1:
        raise ParameterError("l", f"a unit {unit.width / 1000:g} um wide and {unit.height / 1000:g} um tall "
                             f"cannot be tapped within {TAP_REACH_NM / 1000:g} um from either side")
    segments = -(-count // most)
    sizes = spread(count, segments)
    xs, columns, cursor = [], [], 0
    for index, size in enumerate(sizes):
        xs += [cursor + step * pitch for step in range(size)]
        if index < segments - 1:
            left = xs[-1] + unit.width + clear
            columns.append((left, left + column_width))
            cursor = left + column_width + clear
    return RowPlan(tuple(xs), tuple(columns), xs[-1] + unit.width)


@dataclass(frozen=True)
class InputPair:
    """Two matched transistors in a common centroid, with end dummies, inside a guard ring."""

    name: str
    device: str
    w_um: float
    l_um: float
    units: int
    ring_width_um: float = 0.6
    inner_um: tuple = ()
    straps: str = "both"
    rows: int = 2
    inner_keys: tuple = ("inner", "inner")

    def __post_init__(self):
        if self.rows not in (1, 2):
            raise ParameterError("rows", f"a pair is drawn in one or two rows, not {self.rows}")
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
        return centroid_rows(self.units, self.rows)

    def cell(self):
        rail = self.rail
        size = dict(kind=self.device, w_um=self.w_um, l_um=self.l_um, b=rail)
        devices = [
            Device("M1", d="D1", g="G1", s="S", units=self.units, matched="pair", **size),
            Device("M2", d="D2", g="G2", s="S", units=self.units, matched="pair", **size),
            Device("MD", d=rail, g=rail, s=rail, units=2 * self.rows, dummy=True, **size),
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


def fit_inner(pair, content, origin):
    """The ring's inner box: the content's own, or the one asked for if the content fits in it."""
    ox, oy = origin
    if not pair.inner_um:
        return content
    width_nm, height_nm = (snap_up(int(round(value * 1000))) for value in pair.inner_um)
    need = (content[2] - ox, content[3] - oy)
    for key, asked, needed in ((pair.inner_keys[0], width_nm, need[0]), (pair.inner_keys[1], height_nm, need[1])):
        if asked < needed:
            raise ParameterError(key, f"the ring's inner box of {width_nm / 1000:g} x {height_nm / 1000:g} um "
                                 f"is smaller than its content, which needs at least "
                                 f"{need[0] / 1000:g} x {need[1] / 1000:g} um")
    return (ox, oy, ox + width_nm, oy + height_nm)


def tap_pieces(pair, plan, inner, row_y, unit_height, ring_width):
    """Tap bars above and below every row, and tap columns beside units too tall for the bars to reach.
    Returns (bars, columns) as rectangles inside the ring."""
    ox, oy, right, top = inner
    clear = RING_CLEAR_NM
    content_right = ox + clear + plan.width + clear
    content_top = row_y[-1] + unit_height + clear
    bars = []
    for y in row_y[1:]:
        bars.append((ox, y - clear - ring_width, right, y - clear))
    if top > content_top:
        bars.append((ox, content_top, right, top if top - content_top - ring_width < MERGE_GAP_NM
                     else content_top + ring_width))
    columns = [(ox + clear + x1, oy, ox + clear + x2, content_top) for x1, x2 in plan.columns]
    if plan.columns and right > content_right:
        columns.append((content_right, oy, right if right - content_right - ring_width < MERGE_GAP_NM
                        else content_right + ring_width, content_top))
    return bars, columns


def draw_pair(pair, probe, layout, origin, prefix):
    """Place the units row by row, then ring, tap bars and columns, tracks and straps. Pins carry `prefix`."""
    rules = probe.rules()
    unit = probe.device(pair.device, pair.w_um, pair.l_um)
    kind = pair.kind
    rows = pair.pattern()
    ox, oy = origin
    ring_width = int(round(pair.ring_width_um * 1000))
    plan = plan_row(len(rows[0]) + 2, unit, rules, ring_width)

    # tracks across the body, top to bottom
    nets = ["G1", "G2", "S", "D1", "D2", "RAIL"]
    body = unit.source[3] - unit.source[1]
    needed = (len(nets) - 1) * TRACK_PITCH_NM + TRACK_NM + 400
    if body < needed:
        raise ParameterError("w", f"{pair.w_um} um leaves {body} nm of stripe, and the pair's "
                             f"{len(nets)} tracks need {needed} nm")
    first_track = unit.source[1] + (body + (len(nets) - 1) * TRACK_PITCH_NM) // 2
    first_track -= first_track % 10

    # rows, each between two tap bars
    row_y = [oy + RING_CLEAR_NM + index * (unit.height + 2 * RING_CLEAR_NM + ring_width)
             for index in range(len(rows))]
    content = (ox, oy, ox + plan.width + 2 * RING_CLEAR_NM, row_y[-1] + unit.height + RING_CLEAR_NM)
    inner = fit_inner(pair, content, origin)
    outer = draw_ring(layout, rules, pair.ring_kind, inner, ring_width, content=content)
    bars, columns = tap_pieces(pair, plan, inner, row_y, unit.height, ring_width)
    for piece in bars + columns:
        tap_bar(layout, pair.ring_kind, *piece)

    straps_left = {"both": ["G1", "D1", "S"], "left": ["G1", "G2", "S", "D1", "D2"], "right": []}[pair.straps]
    straps_right = {"both": ["G2", "D2"], "left": [], "right": ["G1", "G2", "S", "D1", "D2"]}[pair.straps]
    strap_x = {}
    for index, net in enumerate(straps_left):
        strap_x[net] = outer[0] - STRAP_CLEAR_NM - STRAP_NM // 2 - index * STRAP_PITCH_NM
    for index, net in enumerate(straps_right):
        strap_x[net] = outer[2] + STRAP_CLEAR_NM + STRAP_NM // 2 + index * STRAP_PITCH_NM

    units = {"A": iter(range(1, pair.units + 1)), "B": iter(range(1, pair.units + 1))}
    dummies = iter(range(1, 2 * len(rows) + 1))
    track_span = {}
    params = ("w", f"{pair.w_um:g}", "l", f"{pair.l_um:g}", "nf", 1, "guard", 0)

    for row_index, letters in enumerate(rows):
        base_y = row_y[row_index]
        track_y = {net: base_y + first_track - index * TRACK_PITCH_NM for index, net in enumerate(nets)}
        for column, letter in enumerate("D" + letters + "D"):
            x = ox + RING_CLEAR_NM + plan.xs[column]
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
        ys = [row_y[row] + first_track - nets.index(net) * TRACK_PITCH_NM for row in range(len(rows))]
        strap = (x - STRAP_NM // 2, min(ys) - 400, x + STRAP_NM // 2, max(ys) + 400)
        layout.rect("metal3", *strap)
        layout.pin(prefix + net, "metal3", strap)

    layout.pin(pair.rail, "metal1", (outer[0], outer[1], outer[0] + ring_width, outer[3]))
    return outer
