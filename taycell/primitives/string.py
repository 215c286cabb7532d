import itertools
from dataclasses import dataclass

from taycell.cell import Cell, Device, Port, refuse_repeats, refuse_taken, spice_name
from taycell.errors import ParameterError
from taycell.kit import device_kind
from taycell.layout import Layout
from taycell.primitives.ring import draw_ring
from taycell.registry import key, primitive
from taycell.primitives.rows import (LETTERS, MAX_UNITS, RING_CLEAR_NM, STRAP_CLEAR_NM, STRAP_NM, STRAP_PITCH_NM,
                                     TRACK_NM, TRACK_PITCH_NM, VIA_END_NM, centred_row, on_grid, via1, via2)

RAIL = "VSS"

# a dummy unit in a string of several rows
DUMMY = "."
# the device of the dummy units, whose units are RD_1, RD_2, ...
DUMMIES = "RD"

# units in one row of a string of several rows, twice those of a string of one row: the pieces of chain of
# a row share its two channels, which would grow deeper than the row is tall
MAX_ROW_UNITS = 2 * MAX_UNITS

# the letter of a resistor's mirrored partner: A and B, C and D, ...
PARTNER = {LETTERS[index]: LETTERS[index ^ 1] for index in range(len(LETTERS))}


@dataclass(frozen=True)
class Resistor:
    """One resistor of a string: its name, its units in series, and the nets at its two ends."""

    name: str
    units: int
    start: str
    end: str


def partners(resistors):
    """Index of each resistor's mirrored partner, or None: neighbours 0 and 1, 2 and 3, ... of equal units."""
    found = [None] * len(resistors)
    for first in range(0, len(resistors) - 1, 2):
        if resistors[first].units == resistors[first + 1].units:
            found[first], found[first + 1] = first + 1, first
    return found


def chains(letters, resistors):
    """Column of each unit of every resistor, in the order of its series chain. The first of two mirrored
    resistors runs out through every other unit and back through the rest, so that both its ends lie at the
    same end of the row, and its partner takes the mirror image. A resistor without a partner takes a chain
    that the turn maps onto itself instead."""
    order = {}
    last = len(letters) - 1
    partner = partners(resistors)
    for index, resistor in enumerate(resistors):
        columns = [column for column, letter in enumerate(letters) if letter == LETTERS[index]]
        if partner[index] is None:
            order[resistor.name] = symmetric_chain(columns, last)
        elif partner[index] < index:
            order[resistor.name] = [last - column for column in order[resistors[partner[index]].name]]
        else:
            order[resistor.name] = columns[0::2] + columns[1::2][::-1]
    return order


def symmetric_chain(columns, last):
    """Chain through `columns`, a set that the turn (column c to last - c) maps onto itself, whose joints
    the turn maps onto joints at the same heads.

    An even count runs from left to right, so that the turn reverses the chain. An odd count cannot be
    exact, because its two ends lie at different heads: it starts at the middle unit and steps outwards,
    crossing from each unit to its mirror image at the top heads, so that every top joint is its own mirror
    image and every bottom joint lies half a column left of its own."""
    columns = sorted(columns)
    if len(columns) % 2 == 0:
        return columns
    middle = len(columns) // 2
    order = [columns[middle]]
    for step in range(1, middle + 1):
        order += [columns[middle - step], columns[middle + step]]
    return order


def strap_sides(resistors):
    """Sides and strap column, counted outward from the ring, of each net at a resistor's end: a mirrored
    pair's first resistor on the left and its partner on the right at the same columns, and a resistor
    without a partner on both sides, so that its ends see the same surroundings as the turn leaves them."""
    partner = partners(resistors)
    places, column = {}, 0
    for index, resistor in enumerate(resistors):
        if partner[index] is not None and partner[index] < index:
            first = resistors[partner[index]]
            places[resistor.start] = (("right",), places[first.start][1])
            places[resistor.end] = (("right",), places[first.end][1])
            continue
        sides = ("left",) if partner[index] is not None else ("left", "right")
        for net in (resistor.start, resistor.end):
            places[net] = (sides, column)
            column += 1
    return places


def track_free(taken, track, spans):
    """Whether every (x1, x2) of `spans` keeps a track pitch from the (track, x1, x2) entries of `taken`."""
    return not any(used == track and a < b2 + TRACK_PITCH_NM and a2 + TRACK_PITCH_NM > b
                   for used, b, b2 in taken for a, a2 in spans)


def mirrored(segments, width, tracks, first=()):
    """Each segment without a track yet, those of `first` and then the rest from the left, with its mirror
    image about the row's middle that has no track yet either, or None."""
    for key, (x1, x2) in sorted(segments.items(), key=lambda item: (item[0] not in first, *item[1], item[0])):
        if key in tracks:
            continue
        mirror = next((other for other, span in segments.items()
                       if other != key and other not in tracks and span == (width - x2, width - x1)), None)
        yield key, (x1, x2), mirror


def assign_tracks(segments, width):
    """Track of each (x1, x2) segment, so that segments on one track keep a track pitch apart. A segment and
    its mirror image about the row's middle (`width` the row's extent) share a track where they do not meet,
    so that mirrored resistors see the same wiring."""
    taken, tracks = [], {}
    for key, _, mirror in mirrored(segments, width, tracks):
        share_track(segments, width, key, mirror, taken, tracks)
    return tracks


def share_track(segments, width, key, mirror, taken, tracks):
    """The lowest free track for a segment and its mirror image, one track for both where they do not meet."""
    x1, x2 = segments[key]
    together = mirror is not None and (x2 + TRACK_PITCH_NM <= width - x2 or width - x1 + TRACK_PITCH_NM <= x1)
    for names in [[key, mirror]] if together else [[key]] + ([[mirror]] if mirror else []):
        spans = [segments[name] for name in names]
        track = 0
        while not track_free(taken, track, spans):
            track += 1
        for name in names:
            taken.append((track, *segments[name]))
            tracks[name] = track


def assign_twisted_tracks(segments, width, first=()):
    """Tracks as assign_tracks gives them, and the twisted segments, as (tracks, twists).

    A segment and its mirror image that meet across the row's middle share two tracks and cross over at
    the middle: the one that starts further left runs on its track up to the middle and on the next track
    after it (twists[key] = 1), and its mirror image the other way round (twists[key] = -1). Each then has
    the other's neighbours turned left to right, and no track beside them needs to be kept empty. Segments
    of `first` take the tracks nearest the row."""
    taken, tracks, twists = [], {}, {}
    middle = width // 2

    for key, (x1, x2), mirror in mirrored(segments, width, tracks, first):
        if mirror is not None and x1 < middle < x2 and not (x2 + TRACK_PITCH_NM <= width - x2
                                                             or width - x1 + TRACK_PITCH_NM <= x1):
            left, right = (key, mirror) if x1 < width - x2 else (mirror, key)
            a, b = segments[left]
            parts = [(0, a, width - a), (1, width - b, b)]
            track = 0
            while not all(track_free(taken, track + step, [(low, high)]) for step, low, high in parts):
                track += 1
            taken.extend((track + step, low, high) for step, low, high in parts)
            tracks[left] = tracks[right] = track
            twists[left], twists[right] = 1, -1
            continue
        share_track(segments, width, key, mirror, taken, tracks)
    return tracks, twists


def _slots(width, half_rows):
    """Cells (row, distance from the middle column) of the left half of a grid in the order that they are
    filled: for each distance the pairs of rows k and -k from the middle row outwards, then the middle row."""
    for x in range(1, width + 1):
        for k in range(1, half_rows + 1):
            yield ((k, x), (-k, x))
        yield ((0, x),)


def _owners(needs, half_rows, late):
    """The pair that takes each cell of the left half: each pair in turn takes the free cells nearest the
    middle, a pair of rows only while it needs two cells or more. The last pair takes no pair of rows for
    its last 2 * `late` cells, which changes the parity of its sum of distances."""
    width = -(-sum(needs) // (2 * half_rows + 1)) + 4 * len(needs) + 4
    owner = {}
    for pair, need in enumerate(needs):
        singles = late if pair == len(needs) - 1 else 0
        for slot in _slots(width, half_rows):
            if need == 0:
                break
            if any(cell in owner for cell in slot) or len(slot) > need or (len(slot) == 2 and need <= 2 * singles):
                continue
            for cell in slot:
                owner[cell] = pair
            need -= len(slot)
        if need:
            raise ParameterError("resistors", f"pair {pair} of {needs} units a side found {need} cells too few "
                                 f"in {width} columns")
    return owner


def _split(cells):
    """Cells of one pair split between its two resistors (0 and 1) with equal sums of distances from the
    middle column, or None. The cells take 0, 1, 1, 0 in turn from the middle outwards, and one exchange
    of a 0 cell with a 1 cell evens the sums where they differ."""
    ordered = sorted(cells, key=lambda cell: (cell[1], abs(cell[0]), cell[0]))
    letters = {cell: (0, 1, 1, 0)[index % 4] for index, cell in enumerate(ordered)}
    difference = sum(cell[1] if letter == 0 else -cell[1] for cell, letter in letters.items())
    if difference == 0:
        return letters
    for cell in ordered:
        for other in ordered:
            if letters[cell] == 0 and letters[other] == 1 and 2 * (cell[1] - other[1]) == difference:
                letters[cell], letters[other] = 1, 0
                return letters
    return None


def grid_pattern(counts, rows, parameter="resistors"):
    """Rows of letters, bottom row first, for resistors in mirrored pairs (A with B, C with D, ...) on an
    odd number of rows, with dummies (DUMMY) down the middle column, at both ends of every row and where
    a row is short.

    Turned left to right with the two letters of every pair exchanged, each row reads the same, so that a
    resistor's wiring is the mirror image of its partner's. A pair's cells in the left half lie in rows k
    and -k at equal distances from the middle column, and in the middle row, where an odd count needs one;
    they are split between its two letters so that both have the same sum of distances from the middle
    column. Every resistor then has its centroid at the middle of the grid. The first pair sits nearest
    the middle.
    """
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 3 or rows % 2 == 0:
        raise ParameterError("rows", f"a string of several rows takes an odd number of rows of at least 3, "
                             f"not {rows!r}")
    if len(counts) % 2 or any(first != second for first, second in zip(counts[0::2], counts[1::2])):
        raise ParameterError(parameter, f"a string of several rows takes its resistors in mirrored pairs of "
                             f"equal units, not {list(counts)}")
    if sum(counts) > rows * MAX_ROW_UNITS:
        raise ParameterError(parameter, f"{sum(counts)} units are more than the {rows * MAX_ROW_UNITS} that "
                             f"{rows} rows of {MAX_ROW_UNITS} units hold")
    half_rows = rows // 2
    needs = list(counts[0::2])
    for late in range(4):
        owner = _owners(needs, half_rows, late)
        splits = [_split([cell for cell, found in owner.items() if found == pair]) for pair in range(len(needs))]
        if None not in splits:
            break
    else:
        raise ParameterError(parameter, f"the units of {list(counts)} cannot be split into resistors with "
                             f"one centroid on {rows} rows; try another number of rows")
    letters = {cell: LETTERS[2 * pair + letter] for pair, split in enumerate(splits) for cell, letter in split.items()}

    span = max(x for _, x in owner)
    grid = []
    for row in range(-half_rows, half_rows + 1):
        left = "".join(letters.get((row, x), DUMMY) for x in range(span, 0, -1))
        if not left.strip(DUMMY):
            raise ParameterError("rows", f"{rows} rows leave row {row + half_rows + 1} of {list(counts)} empty; "
                                 f"take fewer rows")
        right = "".join(PARTNER[letter] if letter != DUMMY else DUMMY for letter in reversed(left))
        grid.append(DUMMY + left + DUMMY + right + DUMMY)
    for row in grid:
        if row.strip(DUMMY).count(DUMMY) > 1:
            raise ParameterError(parameter, f"the grid of {list(counts)} on {rows} rows has a gap inside row {row}")
    return grid


def assign_grid_tracks(segments, width):
    """Tracks as assign_tracks gives them, and the jogs of mirror images that meet, as (tracks, jogs).

    Where a segment and its mirror image meet, the two still share a track, so that each sees the same
    neighbours along its length; the second leaves the track for the next one over the stretch where the
    first lies, plus a track pitch, and jogs back on metal2. jogs[key] is that stretch (x1, x2). Over the
    stretch and its mirror image the tracks on either side of the two are kept empty, so that neither sees
    a neighbour there that the other lacks."""
    taken, tracks, jogs = [], {}, {}

    for key, (x1, x2), mirror in mirrored(segments, width, tracks):
        if mirror is None:
            parts = {key: [(0, x1, x2)]}
        else:
            m1, m2 = segments[mirror]
            if x2 + TRACK_PITCH_NM <= m1 or m2 + TRACK_PITCH_NM <= x1:
                parts = {key: [(0, x1, x2)], mirror: [(0, m1, m2)]}
            else:
                jogs[mirror] = (m1, x2 + TRACK_PITCH_NM) if m2 > x2 else (x1 - TRACK_PITCH_NM, m2)
                main = (x2 + TRACK_PITCH_NM, m2) if m2 > x2 else (m1, x1 - TRACK_PITCH_NM)
                j1, j2 = jogs[mirror]
                stretch = (min(j1, width - j2), max(j2, width - j1))
                parts = {key: [(0, x1, x2), (-1, *stretch), (2, *stretch)],
                         mirror: [(0, *main), (1, *jogs[mirror])]}
        track = 1 if mirror in jogs else 0
        while not all(track_free(taken, track + step, [(a, b)]) for found in parts.values() for step, a, b in found):
            track += 1
        for name, found in parts.items():
            tracks[name] = track
            taken.extend((track + step, a, b) for step, a, b in found)
    return tracks, jogs


@primitive("string")
@dataclass(frozen=True)
class ResistorString:
    """res_high_po units of one size in a row, each resistor's units in series and sharing the row's middle,
    with a tied-off dummy at both ends of the row, inside a p tap ring on VSS. Two neighbours of equal length
    in the list are mirrored into each other, and a resistor without a partner is strapped on both sides."""

    name: str
    device: str = key("device", "text")
    l_um: float = key("l", "positive")
    resistors: tuple = key("resistors", "resistors")
    ring_width_um: float = key("ring_width", "ring_width", 0.6)
    rows: int = key("rows", "whole", 1)

    def __post_init__(self):
        kind = device_kind(self.device)
        if kind.family != "res":
            raise ParameterError("device", f"a resistor string takes a res_high_po device, not {self.device}")
        if not self.resistors:
            raise ParameterError("resistors", "a string needs at least one resistor")
        names = [resistor.name for resistor in self.resistors]
        refuse_repeats("resistors", f"cell {self.name}", "resistor", names)
        refuse_taken("resistors", f"cell {self.name}", "resistor", names, DUMMIES, "the string's dummy units")
        for resistor in self.resistors:
            if isinstance(resistor.units, bool) or not isinstance(resistor.units, int) or resistor.units < 1:
                raise ParameterError("resistors", f"{resistor.name} needs a whole number of units of at least 1, "
                                     f"not {resistor.units!r}")
        self.check_ends()
        self.pattern()
        self.cell()

    def check_ends(self):
        """No resistor from a net to itself, and no end on a node inside a chain. Resistors may share an end
        net, as R4A, R3LA and R3HA of tc_res_diff do at NA. Nets are compared without case, because SPICE
        reads NA and na as one net."""
        inside = {}
        for resistor in self.resistors:
            for net in self.nodes(resistor)[1:-1]:
                inside[spice_name(net)] = resistor.name
        for resistor in self.resistors:
            if spice_name(resistor.start) == spice_name(resistor.end):
                spelled = "" if resistor.start == resistor.end else f" (spelled {resistor.end} at its end)"
                raise ParameterError("resistors", f"{resistor.name} starts and ends on net {resistor.start}{spelled}")
            for net in (resistor.start, resistor.end):
                if spice_name(net) in inside:
                    raise ParameterError("resistors", f"{resistor.name} ends on net {net}, a node inside the chain "
                                         f"of {inside[spice_name(net)]}")

    @property
    def kind(self):
        return device_kind(self.device)

    def pattern(self):
        """The row of letters of a string of one row (dummies not shown), or the rows of a string of several
        rows, bottom row first, with their dummies."""
        counts = [resistor.units for resistor in self.resistors]
        if self.rows == 1:
            return centred_row(counts, parameter="resistors")
        return grid_pattern(counts, self.rows)

    def dummies(self):
        """Dummy units of the schematic, by their own rule rather than the layout's: the two ends of a row,
        or every place of a grid that holds no unit."""
        if self.rows == 1:
            return 2
        columns = len(self.pattern()[0])
        return self.rows * columns - sum(resistor.units for resistor in self.resistors)

    def nodes(self, resistor):
        """The nets along a resistor's chain, from its start to its end."""
        inner = [f"{resistor.name}_{index}" for index in range(1, resistor.units)]
        return [resistor.start] + inner + [resistor.end]

    def cell(self):
        width = self.kind.width_um
        devices = []
        for resistor in self.resistors:
            nodes = self.nodes(resistor)
            for index in range(resistor.units):
                devices.append(Device(resistor.name, self.device, width, self.l_um,
                                      (("P", nodes[index]), ("M", nodes[index + 1]), ("B", RAIL)),
                                      matched="string", number=index + 1))
        devices.append(Device(DUMMIES, self.device, width, self.l_um, (("P", RAIL), ("M", RAIL), ("B", RAIL)),
                              units=self.dummies(), dummy=True))
        ends = dict.fromkeys(net for resistor in self.resistors for net in (resistor.start, resistor.end))
        ports = [Port(net, "inout") for net in ends]
        ports.append(Port(RAIL, "inout"))
        return Cell(self.name, ports, devices,
                    about=f"res_high_po string of {', '.join(f'{r.name} {r.units}' for r in self.resistors)} units")

    def draw(self, probe):
        layout = Layout(self.name)
        if self.rows == 1:
            draw_string(self, probe, layout)
        else:
            draw_grid(self, probe, layout)
        return layout


def placements(string):
    """(instance, row, column) of every unit that the layout places, bottom row first: a dummy at both ends
    of every row, and in a grid at every place that holds no unit, which takes in the middle column."""
    letters = string.pattern()
    grid = [letters] if string.rows == 1 else letters
    names = {LETTERS[index]: resistor.name for index, resistor in enumerate(string.resistors)}
    numbers = {resistor.name: iter(range(1, resistor.units + 1)) for resistor in string.resistors}
    dummies = itertools.count(1)
    found = []
    for row, line in enumerate(grid):
        if string.rows == 1:
            line = DUMMY + line + DUMMY
        for column, letter in enumerate(line):
            if letter in names:
                found.append((f"{names[letter]}_{next(numbers[names[letter]])}", row, column))
            else:
                found.append((f"{DUMMIES}_{next(dummies)}", row, column))
    return found


def draw_string(string, probe, layout):
    """Units in one row, series joints on metal2 above and below the row, ends on metal3 straps. A row of
    three or more resistors twists the runs of a pair that cross the middle, so that a third resistor's
    nets see both of them alike."""
    rules = probe.rules()
    unit, pitch = probe.resistor(string.device, string.kind.width_um, string.l_um)
    letters = string.pattern()
    ring_width = int(round(string.ring_width_um * 1000))
    columns = len(letters) + 2
    row_width = (columns - 1) * pitch + unit.width

    # joints: each resistor's chain turns at the bottom heads first, then the top ones
    top, bottom = {}, {}
    stubs = {}
    heads = {}
    order = chains(letters, string.resistors)
    for resistor in string.resistors:
        nodes = string.nodes(resistor)
        places = [(column + 1) * pitch + unit.width // 2 for column in order[resistor.name]]
        for side, node, span in joints(places, nodes):
            (top if side == "top" else bottom)[node] = span
            stubs[node] = span
        heads[resistor.start] = ("top", places[0])
        heads[resistor.end] = (end_side(resistor.units), places[-1])

    # ends run to straps outside the ring
    strap_x = {}
    ring_edge = {"left": -RING_CLEAR_NM - ring_width, "right": row_width + RING_CLEAR_NM + ring_width}
    for net, (sides, column) in strap_sides(string.resistors).items():
        offset = STRAP_CLEAR_NM + STRAP_NM // 2 + column * STRAP_PITCH_NM
        strap_x[net] = [ring_edge[side] + (offset if side == "right" else -offset) for side in sides]
        side, x = heads[net]
        reach = strap_x[net] + [x]
        (top if side == "top" else bottom)[net] = (min(reach), max(reach))
        stubs[net] = (x,)

    # a resistor of its own takes the tracks nearest the row, which keeps its stubs beside the pairs' short
    partner = partners(string.resistors)
    alone = {node for index, resistor in enumerate(string.resistors) if partner[index] is None
             for node in string.nodes(resistor)}
    if len(string.resistors) == 2 and not alone:
        routed = {side: (assign_tracks(segments, row_width), {})
                  for side, segments in (("top", top), ("bottom", bottom))}
    else:
        routed = {side: assign_twisted_tracks(segments, row_width, alone)
                  for side, segments in (("top", top), ("bottom", bottom))}
    depth = {side: max([track + (net in twists) for net, track in tracks.items()], default=-1) + 1
             for side, (tracks, twists) in routed.items()}
    channel = {side: RING_CLEAR_NM + count * TRACK_PITCH_NM for side, count in depth.items()}
    row_y = channel["bottom"]
    inner = (-RING_CLEAR_NM, 0, row_width + RING_CLEAR_NM, row_y + unit.height + channel["top"])
    outer = draw_ring(layout, rules, "p", inner, ring_width)

    # units, dummies tied to the ring beside them
    params = string.kind.generator(string.kind.width_um, string.l_um)
    for name, _, column in placements(string):
        x = column * pitch
        layout.unit(name, string.kind.model, params, x, row_y)
        if name.startswith(f"{DUMMIES}_"):
            ring_side = (inner[0], x + unit.top[0]) if column == 0 else (x + unit.top[2], inner[2])
            for head in (unit.top, unit.bottom):
                layout.rect("metal1", ring_side[0], row_y + head[1], ring_side[1], row_y + head[3])

    # joints and end runs on metal2, reached from the heads by metal1 so that no track is crossed on metal2
    reach = {}
    for side, segments in (("top", top), ("bottom", bottom)):
        head = unit.top if side == "top" else unit.bottom
        tracks, twists = routed[side]
        for net, span in segments.items():
            if net in twists:
                ends, rect = draw_twist(layout, rules, side, tracks[net], twists[net], span, row_y, unit.height,
                                        row_width // 2)
            else:
                ends, rect = draw_run(layout, side, tracks[net], None, span, row_y, unit.height)
            for x in stubs[net]:
                head_stub(layout, rules, side, head, row_y, x, ends.get(x, (rect[1] + rect[3]) // 2))
            if net in strap_x:
                reach[net] = [ends[x] for x in strap_x[net]]
            else:
                layout.label(net, "metal2", rect)

    # straps, the pin on the first of a net's two
    low = outer[1] + ring_width
    high = outer[3] - ring_width
    for net, xs in strap_x.items():
        for number, (x, y) in enumerate(zip(xs, reach[net])):
            via2(layout, rules, x, y)
            strap = (x - STRAP_NM // 2, low, x + STRAP_NM // 2, high)
            layout.rect("metal3", *strap)
            (layout.pin if number == 0 else layout.label)(net, "metal3", strap)
    layout.pin(RAIL, "metal1", (outer[0], outer[1], outer[0] + ring_width, outer[3]))
    return outer


def draw_run(layout, side, track, jog, span, row_y, height):
    """Metal2 of a joint or end run on its track, leaving it for the next track over `jog` (x1, x2) where
    it has one. Returns the y of the run at each of its two ends, and its main rectangle."""
    x1, x2 = span
    half = TRACK_NM // 2
    y = track_y(side, track, row_y, height)
    ends = {x1: y, x2: y}
    if jog:
        j1, j2 = jog
        turn, inner = (j2, x1) if j1 == x1 else (j1, x2)
        y_jog = track_y(side, track + 1, row_y, height)
        ends[inner] = y_jog
        low, high = sorted((turn, inner))
        layout.rect("metal2", *((low - VIA_END_NM, y_jog - half, high + half, y_jog + half) if inner == low
                                else (low - half, y_jog - half, high + VIA_END_NM, y_jog + half)))
        layout.rect("metal2", turn - half, min(y, y_jog) - half, turn + half, max(y, y_jog) + half)
        main = (turn - half, x2 + VIA_END_NM) if inner == x1 else (x1 - VIA_END_NM, turn + half)
    else:
        main = (x1 - VIA_END_NM, x2 + VIA_END_NM)
    rect = (main[0], y - half, main[1], y + half)
    layout.rect("metal2", *rect)
    return ends, rect


def draw_twist(layout, rules, side, track, twist, span, row_y, height, middle):
    """Metal2 of a twisted run (see assign_twisted_tracks), crossing over at `middle`: the run that climbs
    to the next track does so on metal2, and its mirror image crosses it on a metal3 bridge from a track
    pitch before the middle to a track pitch after it. Returns the y at each end and the left part."""
    x1, x2 = span
    half = TRACK_NM // 2
    y_left = track_y(side, track + (twist < 0), row_y, height)
    y_right = track_y(side, track + (twist > 0), row_y, height)
    if twist > 0:
        left = (x1 - VIA_END_NM, y_left - half, middle + half, y_left + half)
        layout.rect("metal2", *left)
        layout.rect("metal2", middle - half, min(y_left, y_right) - half, middle + half, max(y_left, y_right) + half)
        layout.rect("metal2", middle - half, y_right - half, x2 + VIA_END_NM, y_right + half)
    else:
        before, after = middle - TRACK_PITCH_NM, middle + TRACK_PITCH_NM
        left = (x1 - VIA_END_NM, y_left - half, before + VIA_END_NM, y_left + half)
        layout.rect("metal2", *left)
        layout.rect("metal2", after - VIA_END_NM, y_right - half, x2 + VIA_END_NM, y_right + half)
        via2(layout, rules, before, y_left)
        via2(layout, rules, after, y_right)
        layout.rect("metal3", before - half, min(y_left, y_right) - half, before + half, max(y_left, y_right) + half)
        layout.rect("metal3", before - half, y_right - half, after + half, y_right + half)
    return {x1: y_left, x2: y_right}, left


def joints(places, nodes):
    """(side, node, span) of each series joint of a chain through the units at x `places`, whose nodes
    run from the chain's start to its end: the first joint at the bottom heads, then top and bottom in
    turn."""
    return [("bottom" if index % 2 == 0 else "top", nodes[index + 1], (min(left, right), max(left, right)))
            for index, (left, right) in enumerate(zip(places, places[1:]))]


def end_side(units):
    """The heads at which a chain of `units` units ends; it starts at the top heads."""
    return "top" if units % 2 == 0 else "bottom"


def head_stub(layout, rules, side, head, row_y, x, y):
    """Metal1 from a unit's head (a row at row_y) to a track at y, and via1 onto the track."""
    size = rules["via1_width"]
    reach = (row_y + head[1], y + size // 2) if side == "top" else (y - size // 2, row_y + head[3])
    layout.rect("metal1", x - size // 2, reach[0], x + size // 2, reach[1])
    via1(layout, rules, x, y)


def track_y(side, track, row_y, height):
    """Centre of a joint track: track 0 is the nearest to the row, above it or below it."""
    offset = (track + 1) * TRACK_PITCH_NM - TRACK_NM // 2
    return on_grid(row_y + height + offset) if side == "top" else on_grid(row_y - offset)


def piece_chains(string, grid):
    """Each row's pieces of chain as (resistor index, nodes from the piece's start to its end): a resistor's
    chain runs through its rows from the top row down."""
    pieces = [[] for _ in grid]
    for index, resistor in enumerate(string.resistors):
        nodes = string.nodes(resistor)
        done = 0
        for row in reversed(range(len(grid))):
            count = grid[row].count(LETTERS[index])
            if count:
                pieces[row].append((index, nodes[done:done + count + 1]))
                done += count
    return pieces


def strap_places(pieces, sides):
    """Strap column of each net that ends a piece, counted outward from the ring on its resistor's side. A
    column is shared by nets whose rows lie at least one row apart, and a right-hand net takes the column
    of its mirrored partner on the left."""
    rows, side_of = {}, {}
    for row, found in enumerate(pieces):
        for index, nodes in found:
            for net in (nodes[0], nodes[-1]):
                low, high = rows.get(net, (row, row))
                rows[net] = (min(low, row), max(high, row))
                if side_of.setdefault(net, sides[index]) != sides[index]:
                    raise ParameterError("resistors", f"net {net} ends resistors on both sides of the string")
    columns, last = {}, []
    for net in sorted((net for net in rows if side_of[net] == "left"), key=lambda net: (rows[net], net)):
        low, high = rows[net]
        column = next((number for number, end in enumerate(last) if end < low - 1), len(last))
        if column == len(last):
            last.append(high)
        last[column] = high
        columns[net] = column
    return columns, side_of


def draw_grid(string, probe, layout):
    """Rows of units at one pitch, as grid_pattern lays them out. Each row is joined like a string of one
    row, on metal2 tracks above and below it; a resistor's pieces in different rows join on metal3 straps
    outside the ring, those of the left-hand resistor of a pair on the left and its partner's on the right.
    The middle column of dummies is tied to the ring by a metal3 strap down the middle."""
    rules = probe.rules()
    unit, pitch = probe.resistor(string.device, string.kind.width_um, string.l_um)
    grid = string.pattern()
    ring_width = int(round(string.ring_width_um * 1000))
    columns = len(grid[0])
    row_width = (columns - 1) * pitch + unit.width

    pieces = piece_chains(string, grid)
    sides = ["left" if index % 2 == 0 else "right" for index in range(len(string.resistors))]
    strap_column, side_of = strap_places(pieces, sides)
    partner = {}
    for index in range(0, len(string.resistors), 2):
        for net, image in zip(string.nodes(string.resistors[index]), string.nodes(string.resistors[index + 1])):
            partner[image] = net
    outer_x = (-RING_CLEAR_NM - ring_width, row_width + RING_CLEAR_NM + ring_width)
    strap_x = {}
    for net, side in side_of.items():
        column = strap_column[net if side == "left" else partner[net]]
        offset = STRAP_CLEAR_NM + STRAP_NM // 2 + column * STRAP_PITCH_NM
        strap_x[net] = outer_x[0] - offset if side == "left" else outer_x[1] + offset

    # joints and end runs of every row, keyed by (net, resistor) so that one net may end several pieces
    channels = []
    for row, letters in enumerate(grid):
        here = [Resistor(resistor.name, letters.count(LETTERS[index]), resistor.start, resistor.end)
                for index, resistor in enumerate(string.resistors)]
        order = chains(letters, here)
        top, bottom = {}, {}
        for index, nodes in pieces[row]:
            name = string.resistors[index].name
            places = [column * pitch + unit.width // 2 for column in order[name]]
            for side, node, span in joints(places, nodes):
                (top if side == "top" else bottom)[(node, "")] = span
            last_side = top if end_side(len(nodes) - 1) == "top" else bottom
            for net, side, x in ((nodes[0], top, places[0]), (nodes[-1], last_side, places[-1])):
                side[(net, name)] = (min(x, strap_x[net]), max(x, strap_x[net]))
        channels.append({"top": top, "bottom": bottom})
    routed = [{side: assign_grid_tracks(found[side], row_width) for side in found} for found in channels]
    depth = [{side: max([track + (key in jogs) for key, track in found[side][0].items() for jogs in
                         [found[side][1]]], default=-1) + 1 for side in found} for found in routed]
    # the gap between two rows holds the tracks of both, plus one pitch; gaps at equal distances from the
    # middle row are made equal, so that the rows lie symmetric about it
    gaps = [depth[row]["top"] + depth[row + 1]["bottom"] + 1 for row in range(len(grid) - 1)]
    gaps = [max(gap, gaps[-1 - row]) for row, gap in enumerate(gaps)]
    ys = [RING_CLEAR_NM + depth[0]["bottom"] * TRACK_PITCH_NM]
    for gap in gaps:
        ys.append(ys[-1] + on_grid(unit.height + gap * TRACK_PITCH_NM))
    inner = (-RING_CLEAR_NM, 0, row_width + RING_CLEAR_NM, ys[-1] + unit.height + RING_CLEAR_NM
             + depth[-1]["top"] * TRACK_PITCH_NM)
    outer = draw_ring(layout, rules, "p", inner, ring_width)

    # units and their dummies; the dummies at a row's ends are tied to the ring beside them by metal1
    params = string.kind.generator(string.kind.width_um, string.l_um)
    middle = columns // 2
    placed = placements(string)
    for name, row, column in placed:
        layout.unit(name, string.kind.model, params, column * pitch, ys[row])
    for row, y in enumerate(ys):
        held = [column for name, found, column in placed if found == row and not name.startswith(f"{DUMMIES}_")]
        for head in (unit.top, unit.bottom):
            layout.rect("metal1", inner[0], y + head[1], (min(held) - 1) * pitch + head[2], y + head[3])
            layout.rect("metal1", (max(held) + 1) * pitch + head[0], y + head[1], inner[2], y + head[3])

    # the middle column's dummies: via1 and via2 on each head, and on the ring's top and bottom
    pad = rules["via2_width"] + 2 * VIA_END_NM
    x = middle * pitch + unit.width // 2
    stacks = [on_grid(y + (head[1] + head[3]) // 2) for y in ys for head in (unit.top, unit.bottom)]
    stacks += [on_grid((outer[1] + inner[1]) // 2), on_grid((outer[3] + inner[3]) // 2)]
    for y in stacks:
        via1(layout, rules, x, y)
        layout.centred("metal2", x, y, pad, pad)
        via2(layout, rules, x, y)
    layout.rect("metal3", x - STRAP_NM // 2, outer[1], x + STRAP_NM // 2, outer[3])

    # joints and end runs on metal2, reached from the heads by metal1 so that no track is crossed on metal2
    reach = {}
    for row, found in enumerate(channels):
        y0 = ys[row]
        for side, segments in found.items():
            head = unit.top if side == "top" else unit.bottom
            tracks, jogs = routed[row][side]
            for key, span in segments.items():
                net = key[0]
                ends, rect = draw_run(layout, side, tracks[key], jogs.get(key), span, y0, unit.height)
                for x, y_end in ends.items():
                    if x == strap_x.get(net):
                        reach.setdefault(net, []).append(y_end)
                        continue
                    head_stub(layout, rules, side, head, y0, x, y_end)
                if net not in strap_x:
                    layout.label(net, "metal2", rect)

    # straps: a pin where the net is an end of a resistor, else a label
    ports = {net for resistor in string.resistors for net in (resistor.start, resistor.end)}
    for net, found in reach.items():
        x = strap_x[net]
        for y in found:
            via2(layout, rules, x, y)
        strap = (x - STRAP_NM // 2, min(found) - STRAP_NM // 2, x + STRAP_NM // 2, max(found) + STRAP_NM // 2)
        layout.rect("metal3", *strap)
        (layout.pin if net in ports else layout.label)(net, "metal3", strap)
    layout.pin(RAIL, "metal1", (outer[0], outer[1], outer[0] + ring_width, outer[3]))
    return outer
