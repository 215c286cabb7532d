import math
from dataclasses import dataclass, field

import klayout.db as db

from taycell.checks.centroid import SLACK_NM
from taycell.layout import GRID_NM

CONTACT_REACH_NM = 1000
SAMPLE_STEP_NM = 250
REACH_PITCHES = 1.5


@dataclass
class RowReport:
    rows: int = 0
    dummies: list = field(default_factory=list)
    reasons: list = field(default_factory=list)


def size_text(size):
    return f"{size[0]:g}/{size[1]:g}"


def rows_of(units):
    """Units grouped by the y of their centroids, bottom row first, each row ordered by x."""
    rows = []
    for unit in sorted(units, key=lambda item: item.place.y):
        if rows and abs(unit.place.y - rows[-1][0].place.y) <= GRID_NM + SLACK_NM:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda item: item.place.x) for row in rows]


def check_rows(units, tied, size, size_of):
    """Every row of `units` must end in a dummy from `tied` on both sides, of `size` and beside its unit.

    A row may hold tap columns, so the pitch that a dummy is held to is the smallest one between two
    neighbouring units of its row.
    """
    report = RowReport()
    rows = rows_of(units)
    report.rows = len(rows)
    for number, row in enumerate(rows, 1):
        y = row[0].place.y
        beside = [item for item in tied if abs(item.place.y - y) <= GRID_NM + SLACK_NM]
        left = max((item for item in beside if item.place.x < row[0].place.x),
                   key=lambda item: item.place.x, default=None)
        right = min((item for item in beside if item.place.x > row[-1].place.x),
                    key=lambda item: item.place.x, default=None)
        ends = {
            "left": (left, row[0].place.x - left.place.x if left else None),
            "right": (right, right.place.x - row[-1].place.x if right else None),
        }
        gaps = [second.place.x - first.place.x for first, second in zip(row, row[1:])]

        for side, other in (("left", "right"), ("right", "left")):
            dummy, distance = ends[side]
            if dummy is None:
                report.reasons.append(f"no tied-off dummy at the {side} end of row {number}")
                continue
            if size_of(dummy) != size:
                report.reasons.append(f"dummy of W/L {size_text(size_of(dummy))} at the {side} end of row {number} "
                                      f"differs from the units' {size_text(size)}")
                continue
            # a row of one unit holds each dummy to the distance of the dummy on its other side
            limit = min(gaps) if gaps else ends[other][1]
            if limit is None or distance > limit + GRID_NM + SLACK_NM:
                report.reasons.append(f"no tied-off dummy at the {side} end of row {number}: the nearest is "
                                      f"{distance / 1000:.3f} um from its unit, the row pitch is "
                                      f"{'unknown' if limit is None else f'{limit / 1000:.3f} um'}")
                continue
            report.dummies.append(dummy)
    return report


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

    `units` maps each capacitor of the group to its layout units, and `others` holds every other capacitor
    unit of the layout. A neighbour may stand up to one and a half times the array's pitch away, so that a
    wider channel between two columns is allowed and a missing unit is not. Rows counts the rows that hold
    units of the group.
    """
    report = RowReport()
    group = [unit for found in units.values() for unit in found]
    owner = {id(unit): name for name, found in units.items() for unit in found}
    report.rows = len(rows_of(group))
    reach = [pitch * REACH_PITCHES if pitch else None
             for pitch in pitches(group + [item for item in others if item.unit.size == size], dbu_nm)]
    chosen = set()
    for unit in sorted(group, key=lambda item: (item.place.y, item.place.x)):
        where = f"{owner[id(unit)]} has a unit at {unit.place.x / 1000:.3f}, {unit.place.y / 1000:.3f} um"
        for direction, side in SIDES.items():
            found = neighbour(unit, direction, group + others, reach, dbu_nm)
            if found is None:
                report.reasons.append(f"{where} with nothing on its {side}, on the edge of the array")
            elif id(found) in owner:
                continue
            elif found.unit.size != size:
                report.reasons.append(f"{where} beside a dummy of W/L {size_text(found.unit.size)} on its {side}, "
                                      f"and the group's units are {size_text(size)}")
            elif not found.unit.tied_to(net):
                report.reasons.append(f"{where} beside a unit on its {side} whose plates are on "
                                      f"{found.unit.c0 or 'no label'} and {found.unit.c1 or 'no label'}, not both "
                                      f"on the dummy net {net}")
            elif id(found) not in chosen:
                chosen.add(id(found))
                report.dummies.append(found)
    return report


def enclosing_polygons(polygons, gates):
    """Tap polygons whose outer contour holds every gate, none of which lies on the tap, innermost first."""
    found = []
    for polygon in polygons:
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (gates - hull).is_empty() and (gates & db.Region(polygon)).is_empty():
            found.append((hull.area(), polygon))
    return [polygon for _, polygon in sorted(found, key=lambda pair: pair[0])]


def distance_to_box(x, y, box):
    return math.hypot(max(box.left - x, 0, x - box.right), max(box.bottom - y, 0, y - box.top))


def contour_points(polygon, step):
    """Points along the outer contour, at most `step` apart, corners included."""
    hull = list(polygon.each_point_hull())
    for first, second in zip(hull, hull[1:] + hull[:1]):
        pieces = max(1, math.ceil(first.distance(second) / step))
        for index in range(pieces + 1):
            yield (first.x + (second.x - first.x) * index / pieces, first.y + (second.y - first.y) * index / pieces)


def uncontacted_point(polygon, cuts, dbu_nm):
    """The first point of the outer contour with no cut within reach, or None."""
    reach = CONTACT_REACH_NM / dbu_nm
    buckets = {}
    for cut in cuts:
        box = cut.bbox()
        for column in range(math.floor(box.left / reach), math.floor(box.right / reach) + 1):
            for row in range(math.floor(box.bottom / reach), math.floor(box.top / reach) + 1):
                buckets.setdefault((column, row), []).append(box)
    for x, y in contour_points(polygon, SAMPLE_STEP_NM / dbu_nm):
        column, row = math.floor(x / reach), math.floor(y / reach)
        near = (box for dx in (-1, 0, 1) for dy in (-1, 0, 1) for box in buckets.get((column + dx, row + dy), ()))
        if not any(distance_to_box(x, y, box) <= reach for box in near):
            return x * dbu_nm, y * dbu_nm
    return None


def ring_text(kind):
    return "an n ring" if kind == "n" else "a p ring"


def check_ring(group, kind, body, gates, reading):
    """The group sits in a hole of one tap polygon of its well type, contacted all round and on its body net.

    A second ring of the other type may stand outside it, never inside.
    """
    other = "p" if kind == "n" else "n"
    rings = enclosing_polygons(reading.tap_polygons(kind), gates)
    outer = enclosing_polygons(reading.tap_polygons(other), gates)
    if not rings and not outer:
        return [f"no closed tap ring around group {group}"]
    if not rings:
        return [f"every tap ring around group {group} is {ring_text(other)}, and the group needs "
                f"{ring_text(kind)}"]
    ring = rings[0]
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    inside = [polygon for polygon in outer if (db.Region(polygon) - hull).is_empty()]
    if inside:
        return [f"{ring_text(other)} lies inside the {kind} ring of group {group}, which must be the innermost"]
    reasons = []
    point = uncontacted_point(ring, reading.cuts_in(ring), reading.dbu_nm)
    if point is not None:
        reasons.append(f"ring around group {group} has a side without contacts (no cut within "
                       f"{CONTACT_REACH_NM / 1000:.1f} um of {point[0] / 1000:.3f}, {point[1] / 1000:.3f} um)")
    net = reading.net_of_tap(kind, ring)
    if net != body:
        reasons.append(f"ring around group {group} is on net {net or 'with no label'}, the group's body is {body}")
    return reasons
