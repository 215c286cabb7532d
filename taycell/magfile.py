"""Reader for the rectangles of a Magic .mag file."""

import re

from taycell.errors import ToolError


def read_mag(text):
    """Return (nm per unit, {layer: [rect]}, [use records]) of one .mag file."""
    nm_per_unit = 10.0
    layers = {}
    uses = []
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            nm_per_unit = 10.0 * int(words[1]) / int(words[2])
        elif line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
        elif words[0] == "rect" and layer is not None:
            if len(words) != 5:
                raise ToolError(f"line {number} of a .mag file is not a rectangle: {line!r}")
            layers.setdefault(layer, []).append(tuple(int(value) for value in words[1:]))
        elif words[0] == "use":
            uses.append({"cell": words[1], "name": words[2] if len(words) > 2 else ""})
        elif words[0] in ("transform", "box") and uses:
            uses[-1][words[0]] = [int(value) for value in words[1:]]
    return nm_per_unit, layers, uses


def touching(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def clusters(rects):
    """Group rectangles that touch into connected pieces, each as its bounding box."""
    pieces = []
    for rect in rects:
        joined = [piece for piece in pieces if any(touching(rect, member) for member in piece)]
        merged = [rect]
        for piece in joined:
            merged.extend(piece)
            pieces.remove(piece)
        pieces.append(merged)
    return [bounding(piece) for piece in pieces]


def bounding(rects):
    return (
        min(rect[0] for rect in rects),
        min(rect[1] for rect in rects),
        max(rect[2] for rect in rects),
        max(rect[3] for rect in rects),
    )


def scaled(rect, factor, dx=0, dy=0):
    return tuple(int(round(value * factor)) + (dx, dy)[index % 2] for index, value in enumerate(rect))


_NAME = re.compile(r"[A-Za-z0-9_]+")


def safe_name(name):
    # fullmatch, because a `$` anchor would let a name end in a newline
    return bool(_NAME.fullmatch(name))
