"""Cells named in a gallery file, one TOML table per cell."""

import tomllib
from pathlib import Path

from taycell.errors import ParameterError
from taycell.kit import open_kit
from taycell.magfile import safe_name
from taycell.primitives.pair import InputPair
from taycell.primitives.ring import GuardRing
from taycell.primitives.tile import WellTile

KEYS = {
    "ring": {"name", "primitive", "kind", "inner_w", "inner_h", "width", "w", "l"},
    "pair": {"name", "primitive", "device", "w", "l", "units", "ring_width", "inner", "straps"},
    "tile": {"name", "primitive", "device", "w", "l", "units", "ring_width"},
}


def _pair(entry, name):
    return InputPair(
        name=name,
        device=entry.get("device", ""),
        w_um=_number(entry, "w"),
        l_um=_number(entry, "l"),
        units=_whole(entry, "units"),
        ring_width_um=_number(entry, "ring_width", 0.6),
        inner_um=tuple(entry.get("inner", ())),
        straps=entry.get("straps", "both"),
    )


def _number(entry, key, default=None):
    value = entry.get(key, default)
    if value is None:
        raise ParameterError(key, f"cell {entry.get('name', '?')} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(key, f"cell {entry.get('name', '?')} gives {key} = {value!r}, not a number")
    return float(value)


def _whole(entry, key):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(key, f"cell {entry.get('name', '?')} gives {key} = {value!r}, not a whole number")
    return value


def primitive(entry):
    name = entry.get("name", "")
    if not isinstance(name, str) or not safe_name(name):
        raise ParameterError("name", f"cell name {name!r} must be letters, digits and underscores")
    kind = entry.get("primitive")
    if kind not in KEYS:
        raise ParameterError("primitive", f"cell {name} names primitive {kind!r}, known: {', '.join(KEYS)}")
    unknown = set(entry) - KEYS[kind]
    if unknown:
        raise ParameterError(sorted(unknown)[0], f"cell {name} has keys that a {kind} does not take: "
                             f"{', '.join(sorted(unknown))}")
    if kind == "ring":
        return GuardRing(name, entry.get("kind", ""), _number(entry, "inner_w"), _number(entry, "inner_h"),
                         _number(entry, "width", 0.6), _number(entry, "w", 5), _number(entry, "l", 1))
    if kind == "pair":
        return _pair(entry, name)
    return WellTile(name, _pair(entry, name + "_pair"))


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise ParameterError("gallery", f"no gallery file {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise ParameterError("gallery", f"{path} is not valid TOML: {exc}") from exc
    unknown = set(data) - {"kit", "cell"}
    if unknown:
        raise ParameterError(sorted(unknown)[0], f"{path} has unknown keys {sorted(unknown)}")
    kit = open_kit(data.get("kit", "sky130"))
    entries = data.get("cell", [])
    if not entries:
        raise ParameterError("cell", f"{path} lists no cells")
    cells = [primitive(entry) for entry in entries]
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ParameterError("name", f"{path} names a cell twice")
    return kit, cells
