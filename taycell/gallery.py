"""Cells named in a gallery file, one TOML table per cell."""

import math
import tomllib
from pathlib import Path

from taycell.errors import ParameterError
from taycell.kit import open_kit
from taycell.magfile import safe_name
from taycell.primitives.mirror import CascodeMirror
from taycell.primitives.pair import InputPair
from taycell.primitives.ring import MIN_RING_WIDTH_NM, GuardRing, check_width
from taycell.primitives.tile import WellTile

KEYS = {
    "ring": {"name", "primitive", "kind", "inner_w", "inner_h", "width", "w", "l"},
    "pair": {"name", "primitive", "device", "w", "l", "units", "ring_width", "inner", "body", "ring"},
    "mirror": {"name", "primitive", "device", "w", "l", "cascode_w", "cascode_l", "ratio", "units", "ring_width",
               "ring"},
    "tile": {"name", "primitive", "cell"},
}



def _detail(error):
    return str(error).partition(": ")[2]


def _text(entry, key, default=None):
    value = entry.get(key, default)
    if value is None:
        raise ParameterError(key, f"cell {entry['name']} has no {key}")
    if not isinstance(value, str):
        raise ParameterError(key, f"cell {entry['name']} gives {key} = {value!r}, not a string")
    return value


def _float(value):
    # TOML integers have no size limit, and float() overflows on the largest
    try:
        return float(value)
    except OverflowError:
        return math.inf


def _number(entry, key, default=None):
    value = entry.get(key, default)
    if value is None:
        raise ParameterError(key, f"cell {entry['name']} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(key, f"cell {entry['name']} gives {key} = {value!r}, not a number")
    number = _float(value)
    if isinstance(value, int) and not math.isfinite(number):
        raise ParameterError(key, f"cell {entry['name']} gives {key} as an integer of {len(str(value))} digits, "
                             f"too large for a number")
    if not math.isfinite(number):
        raise ParameterError(key, f"cell {entry['name']} gives {key} = {value!r}, not a finite number")
    return number


def _positive(entry, key, default=None):
    value = _number(entry, key, default)
    if value <= 0:
        raise ParameterError(key, f"cell {entry['name']} gives {key} = {value:g} um, which must be above 0 um")
    return value


def _whole(entry, key):
    value = entry.get(key)
    if value is None:
        raise ParameterError(key, f"cell {entry['name']} has no {key}")
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(key, f"cell {entry['name']} gives {key} = {value!r}, not a whole number")
    return value


def _ring_width(entry, key):
    value = _positive(entry, key, 0.6)
    try:
        check_width(int(round(value * 1000)))
    except ParameterError as error:
        raise ParameterError(key, f"cell {entry['name']} gives {key} = {value:g} um, but a ring must be at least "
                             f"{MIN_RING_WIDTH_NM / 1000:g} um wide, on a 0.01 um grid, to hold a contacted tap"
                             ) from error
    return value


def _inner(entry):
    value = entry.get("inner")
    if value is None:
        return ()
    if (not isinstance(value, list) or len(value) != 2
            or any(isinstance(size, bool) or not isinstance(size, (int, float)) for size in value)):
        raise ParameterError("inner", f"cell {entry['name']} gives inner = {value!r}, but it takes two numbers, "
                             f"width and height in um")
    sizes = tuple(_float(size) for size in value)
    if not all(math.isfinite(size) and size > 0 for size in sizes):
        raise ParameterError("inner", f"cell {entry['name']} gives inner = {value!r}, but width and height must "
                             f"be finite and above 0 um")
    return sizes


def _pair_sizes(entry):
    return dict(
        device=_text(entry, "device"),
        w_um=_number(entry, "w"),
        l_um=_number(entry, "l"),
        units=_whole(entry, "units"),
        ring_width_um=_ring_width(entry, "ring_width"),
        inner_um=_inner(entry),
    )


def _ratio(entry):
    value = entry.get("ratio")
    if value is None:
        raise ParameterError("ratio", f"cell {entry['name']} has no ratio")
    if not isinstance(value, list):
        raise ParameterError("ratio", f"cell {entry['name']} gives ratio = {value!r}, not a list of whole numbers "
                             f"(reference first)")
    return tuple(value)


def _mirror(entry):
    return dict(
        device=_text(entry, "device"),
        w_um=_number(entry, "w"),
        l_um=_number(entry, "l"),
        cascode_w_um=_number(entry, "cascode_w"),
        cascode_l_um=_number(entry, "cascode_l"),
        ratio=_ratio(entry),
        units=_whole(entry, "units") if "units" in entry else 1,
        ring_width_um=_ring_width(entry, "ring_width"),
        ring=_text(entry, "ring", "single"),
    )


def _built(name, make):
    """Construct a primitive, naming the cell in any error it raises."""
    try:
        return make()
    except ParameterError as error:
        raise ParameterError(error.parameter, f"cell {name}: {_detail(error)}") from error


def primitive(entry, earlier=None):
    if not isinstance(entry, dict):
        raise ParameterError("cell", f"a cell must be a table of keys, not {entry!r}")
    name = entry.get("name")
    if name is None:
        raise ParameterError("name", f"a cell has no name (keys {', '.join(sorted(entry))})")
    if not isinstance(name, str) or not safe_name(name):
        raise ParameterError("name", f"cell name {name!r} must be letters, digits and underscores")
    kind = entry.get("primitive")
    if kind is None:
        raise ParameterError("primitive", f"cell {name} has no primitive, known: {', '.join(KEYS)}")
    if not isinstance(kind, str) or kind not in KEYS:
        raise ParameterError("primitive", f"cell {name} names primitive {kind!r}, known: {', '.join(KEYS)}")
    unknown = set(entry) - KEYS[kind]
    if unknown:
        raise ParameterError(sorted(unknown)[0], f"cell {name} has keys that a {kind} does not take: "
                             f"{', '.join(sorted(unknown))}")

    if kind == "ring":
        sizes = (_text(entry, "kind"), _positive(entry, "inner_w"), _positive(entry, "inner_h"),
                 _ring_width(entry, "width"), _number(entry, "w", 5), _number(entry, "l", 1))
        return _built(name, lambda: GuardRing(name, *sizes))
    if kind == "mirror":
        sizes = _mirror(entry)
        return _built(name, lambda: CascodeMirror(name=name, **sizes))
    if kind == "tile":
        placed = _text(entry, "cell")
        found = (earlier or {}).get(placed)
        if not isinstance(found, InputPair):
            raise ParameterError("cell", f"cell {name} places {placed!r}, which is not a pair listed above it")
        return _built(name, lambda: WellTile(name, found))
    sizes = _pair_sizes(entry)
    options = dict(body=_text(entry, "body", "rail"), ring=_text(entry, "ring", "single"))
    return _built(name, lambda: InputPair(name=name, **sizes, **options))


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError as error:
        raise ParameterError("gallery", f"no gallery file {path}") from error
    except OSError as error:
        raise ParameterError("gallery", f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise ParameterError("gallery", f"{path} is not UTF-8 text, as TOML must be: {error.reason} "
                             f"at byte {error.start}") from error
    except tomllib.TOMLDecodeError as error:
        raise ParameterError("gallery", f"{path} is not valid TOML: {error}") from error
    except ValueError as error:
        # tomllib lets int() refuse an integer of more than 4300 digits
        raise ParameterError("gallery", f"{path} holds a value that cannot be read: "
                             f"{str(error).partition(';')[0]}") from error

    unknown = set(data) - {"kit", "cell"}
    if unknown:
        raise ParameterError(sorted(unknown)[0], f"{path} has unknown keys {sorted(unknown)}")
    kit = data.get("kit", "sky130")
    if not isinstance(kit, str):
        raise ParameterError("kit", f"{path} gives kit = {kit!r}, not a kit name")
    kit = open_kit(kit)

    entries = data.get("cell", [])
    if isinstance(entries, dict):
        raise ParameterError("cell", f"{path} gives [cell] as one table, but every cell is its own [[cell]] table")
    if not isinstance(entries, list):
        raise ParameterError("cell", f"{path} gives cell = {entries!r}, not a list of [[cell]] tables")
    if not entries:
        raise ParameterError("cell", f"{path} lists no cells")

    cells = []
    for entry in entries:
        cell = primitive(entry, {other.name: other for other in cells})
        if any(cell.name == other.name for other in cells):
            raise ParameterError("name", f"{path} names cell {cell.name} twice")
        cells.append(cell)
    return kit, cells
