"""Least and greatest value of every row over its corners, from a values.csv table."""
import csv
import math
from pathlib import Path

COLUMNS = ("row", "where", "value")


class TableError(ValueError):
    pass


def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})") from None

    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
        raise TableError(f"{path}: header must name {', '.join(COLUMNS)}")

    rows = {}
    for line, record in enumerate(reader, start=2):
        if None in record or any(record.get(column) in (None, "") for column in COLUMNS):
            raise TableError(f"{path}:{line}: expected a row, a corner and a value")
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{path}:{line}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{line}: value {record['value']!r} is not finite")
        rows.setdefault(record["row"], []).append((record["where"], value))

    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def extremes(points):
    """(corner, value) of the least and of the greatest point; the first listed wins a tie."""
    least = greatest = points[0]
    for point in points[1:]:
        if point[1] < least[1]:
            least = point
        if point[1] > greatest[1]:
            greatest = point
    return least, greatest


def table(path):
    """Markdown table of the least and greatest value of every row, with the corner of each."""
    lines = ["| row | least | at | greatest | at |", "|---|---|---|---|---|"]
    for name, points in read_values(path).items():
        (low_where, low), (high_where, high) = extremes(points)
        lines.append(f"| {name} | {low:.5g} | {low_where} | {high:.5g} | {high_where} |")
    return "\n".join(lines)
