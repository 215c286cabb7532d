import math
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from taycell.checks import Failure
from taycell.checks.groups import size_of
from taycell.checks.layout import FLIPPED_LEFT_TO_RIGHT, ORIENTATIONS

CONTACT_REACH_NM = 1000
REACH_PITCHES = 1.5


@dataclass
class RowReport:
    rows: int = 0
    dummies: list = field(default_factory=list)
    reasons: list = field(default_factory=list)


def size_text(size):
    """W/L, with the fingers where there are more than one."""
    fingers = f" in {size[2]} fingers" if len(size) > 2 and size[2] != 1 else ""
    return f"{size[0]:g}/{size[1]:g}{fingers}"


def um_text(value_nm):
    return f"{value_nm / 1000:.3f}"


# rows, their line and pitch

def middle_y(unit):
    return (unit.frame[1] + unit.frame[3]) / 2


def height(unit):
    return unit.frame[3] - unit.frame[1]


def rows_of(units):
    """Units grouped into rows by the middle of their frames, bottom row first, each row ordered by x. A unit
    belongs to a row when its middle lies within half a unit's height of the row's first unit, so that a
    unit moved off its row's line is still read as part of it."""
    rows = []
    for unit in sorted(units, key=middle_y):
        if rows and abs(middle_y(unit) - middle_y(rows[-1][0])) < height(rows[-1][0]) / 2:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda item: item.frame[0]) for row in rows]


def most_common(values):
    """The most common value, the least of those that are equally common."""
    counts = Counter(values)
    top = max(counts.values())
    return min(value for value, count in counts.items() if count == top)


def signed(offset, pitch):
    """An offset from a lattice of `pitch`, as the nearest signed distance."""
    offset %= pitch
    return offset - pitch if offset > pitch / 2 else offset


@dataclass
class Row:
    """One row of a group: its number, the group's units in it, and every placed unit on its line from the
    dummy beside the first unit to the dummy beside the last."""

    number: int
    units: list
    run: list = field(default_factory=list)
    line: tuple = ()
    pitch: int = 0


def column_between(first, second, line, taps):
    """Whether a tap column crosses the whole row between two units."""
    if second.frame[0] <= first.frame[2]:
        return False
    box = db.Region(db.Box(first.frame[2], line[0], second.frame[0], line[1]))
    for piece in (taps & box).each_merged():
        found = piece.bbox()
        if found.bottom <= line[0] and found.top >= line[1]:
            return True
    return False


def check_row(row, others, taps, dbu_nm, reasons):
    """Line, pitch and holes of one row, and the run of units from one end dummy to the other."""
    lines = Counter((unit.frame[1], unit.frame[3]) for unit in row.units)
    row.line = most_common(lines.elements())
    for unit in row.units:
        if (unit.frame[1], unit.frame[3]) != row.line:
            reasons.append(f"unit {unit.name} lies {(unit.frame[1] - row.line[0]) * dbu_nm:g} nm off the line "
                           f"of row {row.number}")

    middle = (row.line[0] + row.line[1]) / 2
    band = [unit for unit in others if abs(middle_y(unit) - middle) < (row.line[1] - row.line[0]) / 2]
    members = sorted(row.units + band, key=lambda unit: unit.frame[0])
    places = [id(unit) for unit in members]
    first, last = places.index(id(row.units[0])), places.index(id(row.units[-1]))
    near = members[max(first - 1, 0):last + 2]
    gaps = [right.frame[0] - left.frame[0] for left, right in zip(near, near[1:])]
    if not gaps:
        row.run = list(row.units)
        return
    for left, right in zip(members, members[1:]):
        if right.frame[0] == left.frame[0]:
            reasons.append(f"units {left.name} and {right.name} stand on one place in row {row.number}")
    row.pitch = most_common(gaps)
    if row.pitch <= 0:
        row.run = list(row.units)
        return

    # the units beside the ends belong to the row when they stand on its pitch, or near it, or past a column
    def beside(outer, inner):
        gap = abs(inner.frame[0] - outer.frame[0])
        left, right = sorted((outer, inner), key=lambda unit: unit.frame[0])
        return gap < 1.5 * row.pitch or column_between(left, right, row.line, taps)

    start = first - 1 if first > 0 and beside(members[first - 1], members[first]) else first
    end = last + 1 if last + 1 < len(members) and beside(members[last + 1], members[last]) else last
    row.run = members[start:end + 1]

    # segments between tap columns, each on a lattice of the row's pitch
    segments = [[row.run[0]]]
    for left, right in zip(row.run, row.run[1:]):
        if right.frame[0] - left.frame[0] > row.pitch and column_between(left, right, row.line, taps):
            segments.append([right])
        else:
            segments[-1].append(right)
    for segment in segments:
        residues = Counter(unit.frame[0] % row.pitch for unit in segment)
        top = max(residues.values())
        lattice = segment[0].frame[0] % row.pitch
        if residues[lattice] < top:
            lattice = most_common(residues.elements())
        on = []
        for unit in segment:
            offset = signed(unit.frame[0] - lattice, row.pitch)
            if offset:
                reasons.append(f"unit {unit.name} lies {offset * dbu_nm:g} nm off the pitch of row {row.number} "
                               f"({um_text(row.pitch * dbu_nm)} um)")
            else:
                on.append(unit)
        for left, right in zip(on, on[1:]):
            places = (right.frame[0] - left.frame[0]) // row.pitch - 1
            if places > 0:
                reasons.append(f"row {row.number} has {places} empty place{'s' if places > 1 else ''} on its "
                               f"pitch between {left.name} and {right.name}, with no unit, dummy or tap column")


def turned(orientation):
    return ORIENTATIONS[orientation]


def check_orientation(row, reasons):
    """The units of each half of a row, dummies included, are drawn in one orientation, and the right half
    is drawn as the left one or as its mirror image, as a row that reads the same turned left to right is.
    A unit in the middle of the row may take either half's orientation. Where a half holds as many units
    of two orientations, its outer unit sets the orientation."""
    twice_middle = row.run[0].frame[0] + row.run[-1].frame[2]
    halves = {"left": [], "right": []}
    middle = []
    for unit in row.run:
        twice = unit.frame[0] + unit.frame[2]
        if twice == twice_middle:
            middle.append(unit)
        else:
            halves["left" if twice < twice_middle else "right"].append(unit)

    drawn = {}
    for side, units in halves.items():
        if not units:
            continue
        outer = units[0] if side == "left" else units[-1]
        counts = Counter(unit.orientation for unit in units)
        leading = [orientation for orientation, count in counts.items() if count == max(counts.values())]
        drawn[side] = outer.orientation if outer.orientation in leading else min(leading)
        for unit in units:
            if unit.orientation != drawn[side]:
                reasons.append(f"unit {unit.name} in the {side} half of row {row.number} is drawn "
                               f"{turned(unit.orientation)}, and the other units of that half "
                               f"{turned(drawn[side])}")
    if len(drawn) == 2 and drawn["right"] not in (drawn["left"], FLIPPED_LEFT_TO_RIGHT[drawn["left"]]):
        reasons.append(f"the right half of row {row.number} is drawn {turned(drawn['right'])}, neither as its left "
                       f"half ({turned(drawn['left'])}) nor as its mirror image")
    for unit in middle:
        if drawn and unit.orientation not in drawn.values():
            reasons.append(f"unit {unit.name} in the middle of row {row.number} is drawn {turned(unit.orientation)}, "
                           f"as neither half of the row")


def check_rows(units, others, tied, size, taps, dbu_nm):
    """Every row of `units` lies on one line and one pitch, with no empty place, ends in a tied-off dummy
    of `size` on both sides and is drawn in the orientations of check_orientation. `others` are the other
    placed units that may stand in a row, `tied` tells a dummy by the nets the layout gives it, and `taps`
    holds the tap columns that may break a row."""
    report = RowReport()
    rows = [Row(number, found) for number, found in enumerate(rows_of(units), 1)]
    report.rows = len(rows)
    for row in rows:
        placing = []
        check_row(row, others, taps, dbu_nm, placing)
        chosen = {id(unit) for unit in row.units}
        ends = {"left": row.run[0], "right": row.run[-1]}
        for side, unit in ends.items():
            if id(unit) in chosen:
                report.reasons.append(f"no tied-off dummy at the {side} end of row {row.number}")
            elif not tied(unit):
                report.reasons.append(f"{unit.name} at the {side} end of row {row.number} is not a tied-off dummy: "
                                      f"the layout wires it as {unit.unit.text()}")
            elif size_of(unit) != size:
                report.reasons.append(f"dummy {unit.name} of {unit.unit.model[len('sky130_fd_pr__'):]} "
                                      f"{size_text(size_of(unit)[1:])} at the {side} end of row {row.number} "
                                      f"differs from the units' {size[0][len('sky130_fd_pr__'):]} "
                                      f"{size_text(size[1:])}")
            else:
                report.dummies.append(unit)
        for unit in row.run[1:-1]:
            if id(unit) not in chosen and tied(unit) and size_of(unit) == size:
                report.dummies.append(unit)
        check_orientation(row, placing)
        report.reasons += placing
    return report


# dummies all round a capacitor array

SIDES = {
    (-1, 0): "left", (1, 0): "right", (0, 1): "top", (0, -1): "bottom",
    (-1, 1): "upper left", (1, 1): "upper right", (-1, -1): "lower left", (1, -1): "lower right",
}


def extents(unit, dbu_nm):
    box = unit.area.bbox()
    return (box.width() * dbu_nm, box.height() * dbu_nm)


def offsets(unit, other):
    return (other.place.x - unit.place.x, other.place.y - unit.place.y)


def pitches(units, dbu_nm):
    """Smallest distance between the centres of two units side by side in a row, and one above the other in a
    column, or None where no two are."""
    found = [None, None]
    for unit in units:
        size = extents(unit, dbu_nm)
        for other in units:
            apart = offsets(unit, other)
            for axis in (0, 1):
                if apart[axis] > size[axis] / 2 and abs(apart[1 - axis]) <= size[1 - axis] / 2:
                    found[axis] = apart[axis] if found[axis] is None else min(found[axis], apart[axis])
    return found


def neighbour(unit, direction, candidates, reach, dbu_nm):
    """The nearest candidate on one side of a unit. Along an axis that the side moves on, a candidate must lie
    more than half the unit's extent away and within `reach`; along the other, within half the extent."""
    best = None
    for other in candidates:
        apart = offsets(unit, other)
        inside = all(extent / 2 < sign * offset <= (limit or 0) if sign else abs(offset) <= extent / 2
                     for sign, offset, extent, limit in zip(direction, apart, extents(unit, dbu_nm), reach))
        if inside and (best is None or math.hypot(*apart) < best[0]):
            best = (math.hypot(*apart), other)
    return best[1] if best else None


def check_surround(units, others, size, net, dbu_nm):
    """Every unit of a capacitor group has a neighbour on all eight sides, of the group or a dummy of `size`
    with both plates on `net`, so no unit of the group lies on the array's edge.

    `units` maps each capacitor of the group to its placed units, and `others` holds every other capacitor
    unit of the layout. A neighbour may stand up to one and a half times the array's pitch away, so that a
    wider channel between two columns is allowed and a missing unit is not.
    """
    report = RowReport()
    group = [unit for found in units.values() for unit in found]
    owner = {id(unit): name for name, found in units.items() for unit in found}
    reach = [pitch * REACH_PITCHES if pitch else None
             for pitch in pitches(group + [item for item in others if size_of(item) == size], dbu_nm)]
    chosen = set()
    for unit in sorted(group, key=lambda item: (item.place.y, item.place.x)):
        where = f"{owner[id(unit)]} has a unit at {um_text(unit.place.x)}, {um_text(unit.place.y)} um"
        for direction, side in SIDES.items():
            found = neighbour(unit, direction, group + others, reach, dbu_nm)
            if found is None:
                report.reasons.append(f"{where} with nothing on its {side}, on the edge of the array")
            elif id(found) in owner:
                continue
            elif size_of(found) != size:
                report.reasons.append(f"{where} beside a dummy of W/L {size_text(size_of(found)[1:])} on its {side}, "
                                      f"and the group's units are {size_text(size[1:])}")
            elif not found.unit.tied_to(net):
                report.reasons.append(f"{where} beside a unit on its {side} whose plates are on "
                                      f"{found.unit.c0 or 'no label'} and {found.unit.c1 or 'no label'}, not both "
                                      f"on the dummy net {net}")
            elif id(found) not in chosen:
                chosen.add(id(found))
                report.dummies.append(found)
    return report


# tap rings and their contacts

def enclosing_polygons(polygons, areas):
    """Tap polygons whose outer contour holds every active area, none of which lies on the tap, innermost
    first."""
    found = []
    for polygon in polygons:
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (areas - hull).is_empty() and (areas & db.Region(polygon)).is_empty():
            found.append((hull.area(), polygon))
    return [polygon for _, polygon in sorted(found, key=lambda pair: pair[0])]


def contours(polygon):
    yield list(polygon.each_point_hull())
    for index in range(polygon.holes()):
        yield list(polygon.each_point_hole(index))


def uncontacted_point(polygon, cuts, reach):
    """The first point of any contour of a tap polygon (its outside and every hole) that lies further than
    `reach` from every contact cut, or None. Distances are exact, to the nearest point of each cut."""
    boxes = [cut.bbox() for cut in cuts]
    for contour in contours(polygon):
        for first, second in zip(contour, contour[1:] + contour[:1]):
            if first.x != second.x and first.y != second.y:
                raise Failure(f"a tap edge from {first} to {second} is neither horizontal nor vertical")
            along_x = first.y == second.y
            low, high = sorted((first.x, second.x) if along_x else (first.y, second.y))
            level = first.y if along_x else first.x
            covered = []
            for box in boxes:
                across = max(box.bottom - level, 0, level - box.top) if along_x else \
                    max(box.left - level, 0, level - box.right)
                if across > reach:
                    continue
                half = math.sqrt(reach * reach - across * across)
                start, stop = (box.left, box.right) if along_x else (box.bottom, box.top)
                covered.append((start - half, stop + half))
            cursor = low
            for start, stop in sorted(covered):
                if start > cursor:
                    break
                cursor = max(cursor, stop)
            if cursor < high:
                return (cursor, level) if along_x else (level, cursor)
    return None


def corner_text(point, dbu_nm):
    return f"{um_text(point.x * dbu_nm)}, {um_text(point.y * dbu_nm)}"


def ring_text(kind):
    return "an n ring" if kind == "n" else "a p ring"


def ring_net(record, ring):
    """The net that the li and metal1 labels on a ring name, the least deep of them where a placed cell's
    label and the top cell's both lie on it, or None."""
    names = {record.net(text) for text in record.layout.labels_on(ring)}
    if not names:
        return None
    depth = min(name.count("/") for name in names)
    return ",".join(sorted(name for name in names if name.count("/") == depth))


SIDE_NAMES = ("left", "bottom", "right", "top")


def open_sides(polygon, areas):
    """The sides of a tap polygon's box on which the tap does not run the whole way past the group's areas,
    so that a ring with a side missing names that side."""
    box, inner = polygon.bbox(), areas.bbox()
    strips = {
        "left": db.Box(box.left, inner.bottom, inner.left, inner.top),
        "bottom": db.Box(inner.left, box.bottom, inner.right, inner.bottom),
        "right": db.Box(inner.right, inner.bottom, box.right, inner.top),
        "top": db.Box(inner.left, inner.top, inner.right, box.top),
    }
    tap = db.Region(polygon)
    found = []
    for side in SIDE_NAMES:
        strip = strips[side]
        across = strip.height() if side in ("left", "right") else strip.width()
        covered = tap & db.Region(strip)
        reach = max((piece.bbox().height() if side in ("left", "right") else piece.bbox().width()
                     for piece in covered.each_merged()), default=0)
        if strip.empty() or reach < across:
            found.append(side)
    return found


def open_rings(polygons, areas, closed):
    """Tap polygons that stand around the group's areas on the outside, their box holding them all, and yet
    hold them in no hole: rings with a side missing."""
    found = []
    for polygon in polygons:
        if any(polygon == ring for ring in closed):
            continue
        if areas.bbox().inside(polygon.bbox()) and (areas & db.Region(polygon)).is_empty():
            found.append(polygon)
    return found


def check_ring(group, kind, body, areas, record, signals):
    """Every tap ring around a group is closed and contacted along its whole length, with every tap bar and
    column inside the innermost, and carries the label of its net. The innermost ring is of the group's
    well type and on its body net, and every ring outside it is on a port of the cell that none of the
    group's units has on a gate, source or drain (`signals`).
    """
    layout = record.layout
    other = "p" if kind == "n" else "n"
    rings = enclosing_polygons(layout.tap_polygons(kind), areas)
    outer = enclosing_polygons(layout.tap_polygons(other), areas)
    reasons = []
    for found_kind, closed in ((kind, rings), (other, outer)):
        for polygon in open_rings(layout.tap_polygons(found_kind), areas, closed):
            box = polygon.bbox()
            reasons.append(f"{ring_text(found_kind)} around group {group} is open on its "
                           f"{' and '.join(open_sides(polygon, areas))} side (its box from "
                           f"{corner_text(box.p1, layout.dbu_nm)} to {corner_text(box.p2, layout.dbu_nm)} um)")
    # an open ring is named with the reason it leaves the group without one
    joined = f", and {reasons[0]}" if reasons else ""
    if not rings and not outer:
        return [f"no closed tap ring around group {group}{joined}"] + reasons[1:]
    if not rings:
        return [f"every tap ring around group {group} is {ring_text(other)}, and the group needs "
                f"{ring_text(kind)}{joined}"] + reasons[1:]
    ring = rings[0]
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    inside = [polygon for polygon in outer if (db.Region(polygon) - hull).is_empty()]
    if inside:
        return reasons + [f"{ring_text(other)} lies inside the {kind} ring of group {group}, which must be the "
                          f"innermost"]

    # contacts all along every ring, and along the bars and columns inside the innermost
    reach = CONTACT_REACH_NM / layout.dbu_nm
    pieces = [(ring, "tap ring", kind)]
    pieces += [(polygon, "tap ring", kind) for polygon in layout.tap_polygons(kind)
               if polygon != ring and (db.Region(polygon) - hull).is_empty()]
    pieces += [(polygon, "outer ring", kind) for polygon in rings[1:]]
    pieces += [(polygon, "outer ring", other) for polygon in outer]
    for piece, what, piece_kind in pieces:
        point = uncontacted_point(piece, layout.cuts_in(piece), reach)
        if point is not None:
            where = "with its bars and columns, " if what == "tap ring" else f"{ring_text(piece_kind)}, "
            reasons.append(f"{what} of group {group}, {where}has a stretch without contacts "
                           f"(no cut within {CONTACT_REACH_NM / 1000:.1f} um of "
                           f"{um_text(point[0] * layout.dbu_nm)}, {um_text(point[1] * layout.dbu_nm)} um)")
            break

    # the net of every ring
    net = ring_net(record, ring)
    if net != body:
        reasons.append(f"ring around group {group} is on net {net or 'with no label'}, the group's body is {body}")
    ports = {record.net(port) for port in record.schematic.ports}
    for polygon, polygon_kind in [(found, kind) for found in rings[1:]] + [(found, other) for found in outer]:
        net = ring_net(record, polygon)
        if net is None or net not in ports or net in signals:
            box = polygon.bbox()
            what = "no label" if net is None else f"net {net}, which is " + (
                "a net of the group's units" if net in signals else "no port of the cell")
            reasons.append(f"outer {polygon_kind} ring around group {group} (its box from "
                           f"{corner_text(box.p1, layout.dbu_nm)} um) carries "
                           f"{what}")
    return reasons
