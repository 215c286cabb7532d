"""Row placer, track router and strap builder shared by the matched primitives.

A row is a line of unit devices at the diffusion pitch, with tap columns where the units are too tall
for the tap bars above and below to reach. Metal2 tracks run across each row, metal3 straps outside
the ring join the rows, and every length is taken from the unit that Magic drew and from its rules.
"""

from collections import Counter
from dataclasses import dataclass, field

from taycell.errors import ParameterError
from taycell.kit import TAP_REACH_NM
from taycell.layout import GRID_NM, snap_up

TRACK_NM = 400
TRACK_PITCH_NM = 800
STRAP_NM = 800
STRAP_PITCH_NM = 1400
STRAP_CLEAR_NM = 1000
RING_CLEAR_NM = 600
VIA_END_NM = 300

# via.5a wants metal1 0.085 um past the cut on two opposite sides, 0.03 um more than Magic's via1 gives
VIA1_REACH_NM = 100

# Magic's LU.2 and LU.3 layers are grown and shrunk on a coarse grid, so we keep this much in hand
REACH_MARGIN_NM = 1000


def on_grid(value_nm):
    return value_nm - value_nm % (2 * GRID_NM)


def via1(layout, rules, x, y):
    """Via1 on a metal1 pad that reaches past the cut in y."""
    size = rules["via1_width"]
    layout.centred("metal1", x, y, size, size + 2 * VIA1_REACH_NM)
    layout.centred("via1", x, y, size, size)


def via2(layout, rules, x, y):
    size = rules["via2_width"]
    layout.centred("via2", x, y, size, size)


# row placer

LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"

# a larger group is split into several devices by the block that needs it
MAX_UNITS = 64


def centred_row(counts, first_pair=0, parameter="ratio", pairs=None):
    """One row of letters (A for device 0, B for device 1, ...) in which the units of every device share the
    middle, and which turned left to right reads the same with each pair of equal neighbours exchanged
    (devices first_pair and first_pair + 1, and so on), so that two equal devices see the same surroundings.

    The left half holds blocks XYYX of each pair, whose two letters then have the same sum of places, and
    half of every other device. The right half is the left half turned round with the paired letters
    exchanged, and a device with an odd count takes the centre.

    Where other devices are to be mirrored into each other, `pairs` lists them as (first, second) in place of
    the neighbours from first_pair, and every device it leaves out stands alone.
    """
    if sum(counts) > MAX_UNITS:
        raise ParameterError(parameter, f"{sum(counts)} units in a row are more than the {MAX_UNITS} that one "
                             f"common-centroid group of this library holds")
    if pairs is None:
        pairs = [(first, first + 1) for first in range(first_pair, len(counts) - 1, 2)
                 if counts[first] == counts[first + 1]]
    partner = {}
    for first, second in pairs:
        if counts[first] % 4:
            raise ParameterError(parameter, f"devices {first} and {second} of {counts} units need a multiple of 4 "
                                 f"units each to be mirrored into each other; raise the units")
        partner[first], partner[second] = second, first
    alone = [branch for branch in range(len(counts)) if branch not in partner]
    for index, first in enumerate(alone):
        for second in alone[index + 1:]:
            if first >= first_pair and counts[first] == counts[second]:
                raise ParameterError(parameter, f"devices {first} and {second} have the same {counts[first]} units but "
                                     f"are not neighbours in the list, so the row cannot mirror them into each other")
    odd = [branch for branch in alone if counts[branch] % 2]
    if len(odd) > 1:
        raise ParameterError(parameter, f"devices of {counts} units have {len(odd)} odd counts, and one row can "
                             f"centre only one of them; raise the units")

    pieces = sorted(((step + 0.5) / (counts[first] // 4), first,
                     LETTERS[first] + 2 * LETTERS[second] + LETTERS[first])
                    for first, second in pairs for step in range(counts[first] // 4))
    singles = sorted(((step + 0.5) / (counts[branch] // 2), branch, LETTERS[branch])
                     for branch in alone for step in range(counts[branch] // 2))
    left = "".join(piece for _, _, piece in pieces) + "".join(piece for _, _, piece in singles)
    swap = {LETTERS[branch]: LETTERS[other] for branch, other in partner.items()}
    right = "".join(swap.get(letter, letter) for letter in reversed(left))
    return left + (LETTERS[odd[0]] if odd else "") + right



@dataclass(frozen=True)
class RowPlan:
    """Left edges of the devices of one row and the tap columns between them, from the row's start (nm)."""

    xs: tuple
    columns: tuple
    width: int


def mirrored_cuts(row):
    """Places between the devices of a row (1 to len(row) - 1) where a tap column leaves every device's
    centroid in the middle: left of the place, each letter has as many units as the letter it turns into
    when the row is turned left to right."""
    image = {}
    for letter, other in zip(row, reversed(row)):
        if image.setdefault(letter, other) != other:
            raise ParameterError("ratio", f"row {row} does not read the same turned left to right")
    cuts, left = set(), Counter()
    for place, placed in enumerate(row[:-1], start=1):
        left[placed] += 1
        if all(left[letter] == left[other] for letter, other in image.items()):
            cuts.add(place)
    return cuts


def spread(count, most, cuts=None):
    """Split `count` devices into runs of at most `most` that read the same from either end, cut only at
    `cuts` (places between devices, 1 to count - 1) where given. Fewest runs win, then the shortest longest
    run. Returns the run lengths, or None where no such split exists."""
    allowed = set(range(1, count)) if cuts is None else {cut for cut in cuts if count - cut in cuts}
    half = sorted(cut for cut in allowed if 2 * cut <= count)

    # best chain of cuts from the row's start to each cut in the left half
    best = {0: ((0, 0, 0), ())}
    for place in half:
        options = [((columns + 1, max(longest, place - start), squares + (place - start) ** 2), chain + (place,))
                   for start, ((columns, longest, squares), chain) in best.items() if place - start <= most]
        if options:
            best[place] = min(options)

    # the left half mirrored into the right, meeting at a cut in the middle or across a middle run
    finished = []
    for end, ((columns, longest, squares), chain) in best.items():
        middle = count - 2 * end
        if middle == 0 and end:
            finished.append(((2 * columns - 1, longest, 2 * squares), chain))
        elif 0 < middle <= most:
            finished.append(((2 * columns, max(longest, middle), 2 * squares + middle ** 2), chain))
    if not finished:
        return None
    _, chain = min(finished)
    places = sorted(set(chain) | {count - cut for cut in chain} | {0, count})
    return [right - left for left, right in zip(places, places[1:])]


def reach_nm():
    return TAP_REACH_NM - REACH_MARGIN_NM


def plan_row(count, unit, rules, column_width, clear=RING_CLEAR_NM, cuts=None):
    """Place `count` devices at the diffusion pitch, with tap columns where the bars above and below
    do not reach the middle of a unit. The columns lie symmetric about the row's middle, and only at `cuts`
    where given (see mirrored_cuts). Rows of different units that must line up are planned with the
    widest and tallest of them."""
    gap = snap_up(rules["diff_space"])
    pitch = unit.width + gap
    if unit.height // 2 + clear <= reach_nm():
        xs = tuple(index * pitch for index in range(count))
        return RowPlan(xs, (), xs[-1] + unit.width)

    most = (2 * (reach_nm() - clear) + gap) // pitch
    if most < 1:
        raise ParameterError("l", f"a unit {unit.width / 1000:g} um wide and {unit.height / 1000:g} um tall "
                             f"cannot be tapped within {TAP_REACH_NM / 1000:g} um from either side")
    runs = spread(count, most, cuts)
    if runs is None:
        raise ParameterError("w", f"units {unit.height / 1000:g} um tall need a tap column at least every {most} "
                             f"units, and the row of {count} has no places for them that keep it symmetric")
    xs, columns, cursor = [], [], 0
    for index, size in enumerate(runs):
        xs += [cursor + step * pitch for step in range(size)]
        if index < len(runs) - 1:
            left = xs[-1] + unit.width + clear
            columns.append((left, left + column_width))
            cursor = left + column_width + clear
    return RowPlan(tuple(xs), tuple(columns), xs[-1] + unit.width)


@dataclass(frozen=True)
class Slot:
    """One device of a row: instance name, nets of its source, drain and gate, and whether it is a dummy."""

    name: str
    source: str
    drain: str
    gate: str
    dummy: bool = False
    flipped: bool = False


@dataclass(frozen=True)
class Placed:
    slot: Slot
    x: int
    y: int


def place_row(layout, model, params, plan, slots, x0, y):
    """Draw each slot's unit with Magic's generator at the plan's positions."""
    placed = []
    for slot, x in zip(slots, plan.xs, strict=True):
        layout.unit(slot.name, model, params, x0 + x, y, slot.flipped)
        placed.append(Placed(slot, x0 + x, y))
    return placed


def across(unit, item, box):
    """x1 and x2 of a box of the unit (a stripe or a pad), for a placed unit that may be turned left to right."""
    if item.slot.flipped:
        return item.x + unit.width - box[2], item.x + unit.width - box[0]
    return item.x + box[0], item.x + box[2]


def centred(unit, slot_width):
    """Offset that puts a narrower unit in the middle of a slot planned for a wider one."""
    return on_grid((slot_width - unit.width) // 2)


# track router

@dataclass
class Tracks:
    """Where each net's track runs in one row: y, and the x of every via on it."""

    y: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)

    def add(self, key, x):
        self.vias.setdefault(key, []).append(x)


def track_rows(rules, unit, body, gates):
    """y of every track above a unit's lower left corner: `body` over the stripes, top to bottom, and
    `gates` (top, bottom) on the gate pads."""
    stripe = unit.source
    needed = (len(body) - 1) * TRACK_PITCH_NM + rules["via1_width"] + 2 * VIA1_REACH_NM
    if stripe[3] - stripe[1] < needed:
        raise ParameterError("w", f"a stripe of {(stripe[3] - stripe[1]) / 1000:g} um leaves no room for the "
                             f"{len(body)} tracks across the row, which need {needed / 1000:g} um")
    first = on_grid((stripe[1] + stripe[3] + (len(body) - 1) * TRACK_PITCH_NM) // 2)
    places = [((net, index), first - index * TRACK_PITCH_NM) for index, net in enumerate(body)]
    top, bottom = gates
    places.append(((top, "top"), on_grid((unit.gate_top[1] + unit.gate_top[3]) // 2)))
    places.append(((bottom, "bottom"), on_grid((unit.gate_bottom[1] + unit.gate_bottom[3]) // 2)))
    ys = sorted(y for _, y in places)
    if any(upper - lower < TRACK_PITCH_NM for lower, upper in zip(ys, ys[1:])):
        raise ParameterError("w", "the unit is too short for its body tracks to clear the tracks on its gate pads")
    return dict(places)


def route_row(layout, rules, unit, placed, body, gates):
    """Vias from every stripe and gate pad of a row to its tracks. Returns the row's Tracks.

    A gate whose net has no pad track is a dummy's: it runs down from the top pad to the highest track of
    its net in the left half of the row, and up from the bottom pad to the lowest one in the right half,
    so that the row reads the same when turned half a turn.
    """
    base_y = placed[0].y
    rows = {key: base_y + y for key, y in track_rows(rules, unit, body, gates).items()}
    tracks = Tracks(y=rows)
    middle = (placed[0].x + placed[-1].x) / 2
    size = rules["via1_width"]

    for item in placed:
        for net, stripe in ((item.slot.source, unit.source), (item.slot.drain, unit.drain)):
            x = on_grid(sum(across(unit, item, stripe)) // 2)
            for key in rows:
                if key[0] == net and key[1] not in ("top", "bottom"):
                    via1(layout, rules, x, rows[key])
                    tracks.add(key, x)

        gate = item.slot.gate
        pads = [(pad, (gate, side)) for pad, side in ((unit.gate_top, "top"), (unit.gate_bottom, "bottom"))
                if (gate, side) in rows]
        for pad, key in pads:
            x = on_grid(sum(across(unit, item, pad)) // 2)
            via1(layout, rules, x, rows[key])
            tracks.add(key, x)
        if not pads:
            keys = sorted((key for key in rows if key[0] == gate), key=lambda key: rows[key])
            if not keys:
                raise ParameterError("gate", f"{item.slot.name} has gate net {gate} with no track in its row")
            left = item.x <= middle
            key, pad = (keys[-1], unit.gate_top) if left else (keys[0], unit.gate_bottom)
            x = on_grid(sum(across(unit, item, pad)) // 2)
            stub = (rows[key] - size // 2 - VIA1_REACH_NM, item.y + pad[3]) if left else \
                (item.y + pad[1], rows[key] + size // 2 + VIA1_REACH_NM)
            layout.rect("metal1", x - size // 2, stub[0], x + size // 2, stub[1])
            via1(layout, rules, x, rows[key])
            tracks.add(key, x)
    return tracks


def draw_tracks(layout, tracks, span, ends):
    """Metal2 of every track of a row: across the whole row `span` (x1, x2) and on to the x in `ends`
    (straps and ring landings) of its net."""
    half = TRACK_NM // 2
    for key, y in tracks.y.items():
        xs = [span[0], span[1]] + tracks.vias.get(key, []) + ends.get(key[0], [])
        layout.rect("metal2", min(xs) - VIA_END_NM, y - half, max(xs) + VIA_END_NM, y + half)


def finish_tracks(layout, rules, rows, rail, outer, ring_width, span, straps):
    """Metal2 of the tracks of every row: the rail's tracks land on both sides of the ring, and every
    other track runs across `span` and on to the straps of its net."""
    ring_x = [on_grid(outer[0] + ring_width // 2), on_grid(outer[2] - ring_width // 2)]
    ends = {rail: list(ring_x)}
    for net, x in straps:
        ends.setdefault(net, []).append(x)
    for tracks in rows:
        for key, y in tracks.y.items():
            if key[0] == rail:
                for x in ring_x:
                    via1(layout, rules, x, y)
        draw_tracks(layout, tracks, span, ends)


# strap builder

def strap_columns(outer, left, right):
    """x of each strap: `left` nets outward from the ring's left side, `right` nets from its right side."""
    columns = []
    for index, net in enumerate(left):
        columns.append((net, outer[0] - STRAP_CLEAR_NM - STRAP_NM // 2 - index * STRAP_PITCH_NM))
    for index, net in enumerate(right):
        columns.append((net, outer[2] + STRAP_CLEAR_NM + STRAP_NM // 2 + index * STRAP_PITCH_NM))
    return columns


def build_straps(layout, rules, columns, rows, prefix, internal=()):
    """Metal3 straps, all of one length, joined by via2 to their net's tracks in every row.
    The first strap of each net carries its pin, or a plain label for a net in `internal`."""
    ys = [y for tracks in rows for y in tracks.y.values()]
    low, high = min(ys) - STRAP_NM // 2, max(ys) + STRAP_NM // 2
    pinned = set()
    for net, x in columns:
        for tracks in rows:
            for key, y in tracks.y.items():
                if key[0] == net:
                    via2(layout, rules, x, y)
        strap = (x - STRAP_NM // 2, low, x + STRAP_NM // 2, high)
        layout.rect("metal3", *strap)
        if net not in pinned:
            if net in internal:
                layout.label(prefix + net, "metal3", strap)
            else:
                layout.pin(prefix + net, "metal3", strap)
            pinned.add(net)
