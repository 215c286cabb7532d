import math
from dataclasses import dataclass, field

import klayout.db as db

from taycell.checks.centroid import SLACK_NM
from taycell.layout import GRID_NM

CONTACT_REACH_NM = 1000
SAMPLE_STEP_NM = 250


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
