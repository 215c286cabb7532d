"""Device geometry read back from Magic, one short run per parameter set."""

import json
import re
import shutil
import tempfile
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from taycell.errors import ToolError
from taycell.kit import DEVICES, device_kind, limits, model_bins
from taycell.magfile import bounding, clusters, read_mag, scaled, touching
from taycell.tools import atomic_write, run_magic

PROBE_VERSION = 6

# queried from the kit's Magic rules, in internal units of 5 nm
RULES = {
    "diff_space": ("spacing", "mvndiff", "mvndiff"),
    "ndiff_ptap_space": ("spacing", "mvndiff", "mvpsubdiff"),
    "pdiff_ntap_space": ("spacing", "mvpdiff", "mvnsubdiff"),
    "tap_width": ("width", "mvpsubdiff"),
    "tap_contact_width": ("width", "mvpsubdiffcont"),
    "nwell_tap_surround": ("surround", "mvnsubdiff", "nwell"),
    "nwell_ptap_space": ("spacing", "nwell", "mvpsubdiff"),
    "ptap_ntap_space": ("spacing", "mvpsubdiff", "mvnsubdiff"),
    "li_width": ("width", "locali"),
    "m1_width": ("width", "metal1"),
    "m1_space": ("spacing", "metal1", "metal1"),
    "m2_width": ("width", "metal2"),
    "m2_space": ("spacing", "metal2", "metal2"),
    "m3_width": ("width", "metal3"),
    "m3_space": ("spacing", "metal3", "metal3"),
    "via1_width": ("width", "via1"),
    "via2_width": ("width", "via2"),
    "via3_width": ("width", "via3"),
    "via4_width": ("width", "via4"),
    "m5_width": ("width", "metal5"),
    "mcon_width": ("width", "viali"),
}

# from the rule set that the kit's own generators draw with, in um
GENERATOR_RULES = {"contact_size": "contact_size"}


@dataclass(frozen=True)
class Geometry:
    """A unit transistor as Magic draws it, placed with its lower-left corner at 0, 0 (nm)."""

    cellname: str
    width: int
    height: int
    source: tuple
    drain: tuple
    gate_top: tuple
    gate_bottom: tuple
    diff: tuple


@dataclass(frozen=True)
class ResistorGeometry:
    """A res_high_po unit as Magic draws it: its body and the metal1 of its top and bottom heads (nm)."""

    cellname: str
    width: int
    height: int
    body: tuple
    top: tuple
    bottom: tuple


@dataclass(frozen=True)
class CapacitorGeometry:
    """A cap_mim_m3_1 unit: the MIM plate, the metal4 over it (top plate) and the metal3 under it (bottom)."""

    cellname: str
    width: int
    height: int
    plate: tuple
    top: tuple
    bottom: tuple


def _device_script(model, params):
    return f"""drc off
box 0 0 0 0
load probe -quiet
box 0 0 0 0
magic::gencell sky130::{model} unit {" ".join(str(value) for value in params)}
puts "TAYCELL CELL [instance list celldef unit]"
writeall force
puts "TAYCELL DONE"
quit -noprompt
"""


def _rules_script():
    lines = ["drc off"]
    for key, query in RULES.items():
        lines.append(f'puts "TAYCELL RULE {key} [tech drc {" ".join(query)}]"')
    for key, name in GENERATOR_RULES.items():
        lines.append(f'puts "TAYCELL RULESET {key} [dict get $sky130::ruleset {name}]"')
    for kind in DEVICES.values():
        lines.append(f'puts "TAYCELL DEFAULTS {kind.model} [sky130::{kind.model}_defaults]"')
    lines += ['puts "TAYCELL DONE"', "quit -noprompt", ""]
    return "\n".join(lines)


def tcl_pairs(text):
    """Keys and values of a flat Tcl dictionary, whose values may be braced lists."""
    words = re.findall(r"\{[^{}]*\}|[^\s{}]+", text)
    if len(words) % 2 or "".join(words).count("{") != text.count("{"):
        raise ToolError(f"cannot read the generator defaults {text[:80]!r}")
    return dict(zip(words[0::2], words[1::2]))


def _read_rules(output):
    """Rule values in nm and generator defaults by model, from the rules run's output."""
    rules, defaults = {}, {}
    for line in output.splitlines():
        words = line.split(maxsplit=3)
        if line.startswith("TAYCELL RULE "):
            if len(words) != 4 or not words[3].isdigit():
                raise ToolError(f"Magic gave no value for rule {words[2] if len(words) > 2 else line!r}")
            rules[words[2]] = int(words[3]) * 5
        elif line.startswith("TAYCELL RULESET "):
            if len(words) != 4 or not re.fullmatch(r"\d+(\.\d+)?", words[3]):
                raise ToolError(f"the kit's generators give no value for {words[2] if len(words) > 2 else line!r}")
            rules[words[2]] = int(round(float(words[3]) * 1000))
        elif line.startswith("TAYCELL DEFAULTS "):
            if len(words) != 4:
                raise ToolError(f"the kit gives no generator defaults for {words[2] if len(words) > 2 else line!r}")
            defaults[words[2]] = tcl_pairs(words[3])
    missing = (set(RULES) | set(GENERATOR_RULES)) - set(rules)
    if missing:
        raise ToolError(f"Magic gave no value for rules {sorted(missing)}")
    absent = {kind.model for kind in DEVICES.values()} - set(defaults)
    if absent:
        raise ToolError(f"the kit gives no generator defaults for {sorted(absent)}")
    return rules, defaults


def _read_unit(folder, output):
    """The generated cell's name, its rectangles by layer placed as in the probe cell, and its size."""
    names = [line.split()[2] for line in output.splitlines() if line.startswith("TAYCELL CELL ")]
    if len(names) != 1 or not names[0]:
        raise ToolError(f"the probe in {folder} did not name the generated cell")
    cellname = names[0]
    parent_scale, _, uses = read_mag((folder / "probe.mag").read_text())
    use = next((use for use in uses if use["cell"] == cellname), None)
    if use is None or "transform" not in use or "box" not in use:
        raise ToolError(f"the probe in {folder} holds no placed {cellname}")
    tx, ty = use["transform"][2], use["transform"][5]
    scale, layers, _ = read_mag((folder / f"{cellname}.mag").read_text())
    box = use["box"]
    origin = (int(round((tx + box[0]) * parent_scale)), int(round((ty + box[1]) * parent_scale)))

    def placed(rect):
        raw = scaled(rect, scale)
        dx, dy = int(round(tx * parent_scale)) - origin[0], int(round(ty * parent_scale)) - origin[1]
        return (raw[0] + dx, raw[1] + dy, raw[2] + dx, raw[3] + dy)

    found = {layer: [placed(rect) for rect in rects] for layer, rects in layers.items()}
    size = (int(round((box[2] - box[0]) * parent_scale)), int(round((box[3] - box[1]) * parent_scale)))
    return cellname, found, size


def _parse_mos(folder, output):
    cellname, layers, (width, height) = _read_unit(folder, output)
    contacts = [rect for name in ("mvndiffc", "mvpdiffc") for rect in layers.get(name, [])]
    polycont = layers.get("polycont", [])
    diffs = [rect for name in ("mvndiff", "mvpdiff", "mvnmos", "mvpmos") for rect in layers.get(name, [])]
    metal = [rect for name in ("metal1", "viali") for rect in layers.get(name, [])]
    if not contacts or not polycont or not diffs or not metal:
        raise ToolError(f"the probe in {folder} found no contacts, gate or metal1 in {cellname}")

    pieces = clusters(metal)
    stripes = sorted((piece for piece in pieces if any(touching(piece, c) for c in contacts)), key=lambda r: r[0])
    gates = sorted((piece for piece in pieces if any(touching(piece, c) for c in polycont)), key=lambda r: r[1])
    if len(stripes) != 2 or len(gates) != 2:
        raise ToolError(f"the probe expected two metal1 stripes and two gate pads in {cellname}, "
                        f"found {len(stripes)} and {len(gates)}")
    return Geometry(cellname=cellname, width=width, height=height, source=stripes[0], drain=stripes[1],
                    gate_bottom=gates[0], gate_top=gates[1], diff=bounding(diffs))


def _parse_res(folder, output):
    cellname, layers, (width, height) = _read_unit(folder, output)
    body = [rect for name in ("ppolyres", "xpolyres", "mrp1") for rect in layers.get(name, [])]
    heads = sorted(clusters(layers.get("metal1", [])), key=lambda rect: rect[1])
    if not body or len(heads) != 2:
        raise ToolError(f"the probe expected a resistor body and two metal1 heads in {cellname}, "
                        f"found {len(body)} body rectangles and {len(heads)} heads")
    return ResistorGeometry(cellname=cellname, width=width, height=height, body=bounding(body),
                            top=heads[1], bottom=heads[0])


def _parse_cap(folder, output):
    cellname, layers, (width, height) = _read_unit(folder, output)
    plate = layers.get("mimcapcontact", [])
    metal3 = clusters(layers.get("metal3", []) + layers.get("via3", []))
    if not plate or len(metal3) != 1:
        raise ToolError(f"the probe expected one MIM plate on one piece of metal3 in {cellname}")
    plate = bounding(plate)
    top = [piece for piece in clusters(layers.get("metal4", [])) if touching(piece, plate)]
    if len(top) != 1:
        raise ToolError(f"the probe expected one metal4 top plate in {cellname}, found {len(top)}")
    return CapacitorGeometry(cellname=cellname, width=width, height=height, plate=plate, top=top[0],
                             bottom=metal3[0])


PARSERS = {"mos": (Geometry, _parse_mos), "res": (ResistorGeometry, _parse_res), "cap": (CapacitorGeometry, _parse_cap)}


class Probe:
    """Cache of device geometry and rule values under build/probe. A probe with a `scratch` folder reads the
    cache but writes what it finds, with the Magic runs that found it, to the scratch folder, and `keep`
    moves them into the cache."""

    def __init__(self, kit, folder, scratch=None):
        self.kit = kit
        self.folder = Path(folder)
        self.scratch = None if scratch is None else Path(scratch)
        self._rules = None

    @property
    def _written(self):
        return self.folder if self.scratch is None else self.scratch

    def _stored(self, key):
        for folder in dict.fromkeys((self._written, self.folder)):
            cache = folder / f"{key}.json"
            if cache.is_file():
                stored = json.loads(cache.read_text())
                if stored.get("version") == PROBE_VERSION:
                    return stored["value"]
        return None

    def _store(self, key, value):
        atomic_write(self._written / f"{key}.json", json.dumps({"version": PROBE_VERSION, "value": value}, indent=1))

    def keep(self):
        """Move what was found in the scratch folder into the cache: the runs first, then the results that the
        cache reads, each replaced whole, so that a move cut short leaves no result without its run."""
        if self.scratch is None:
            return
        for run in sorted(path for path in self.scratch.iterdir() if path.is_dir()):
            target = self.folder / run.name
            if target.exists():
                shutil.rmtree(target)
            self.folder.mkdir(parents=True, exist_ok=True)
            shutil.move(str(run), str(target))
        for result in sorted(self.scratch.glob("*.json")):
            atomic_write(self.folder / result.name, result.read_text())
            result.unlink()

    def _run(self, key, text):
        """One Magic run of `text` in its own folder; returns the folder and Magic's output."""
        run = self._written / key
        script = run / "probe.tcl"
        atomic_write(script, text)
        for old in run.glob("*.mag"):
            old.unlink()
        return run, run_magic(self.kit, script, run)

    def device(self, kind_name, w_um, l_um):
        """The unit's geometry with its lower left corner at 0, 0, as Magic's generator draws it."""
        kind = device_kind(kind_name)
        shape, parse = PARSERS[kind.family]
        key = f"{kind.name}_w{w_um:g}_l{l_um:g}".replace(".", "p")
        stored = self._stored(key)
        if stored is not None:
            return shape(**{name: tuple(value) if isinstance(value, list) else value for name, value in stored.items()})
        geometry = parse(*self._run(key, _device_script(kind.model, kind.generator(w_um, l_um))))
        self._store(key, geometry.__dict__)
        return geometry

    def resistor(self, kind_name, w_um, l_um):
        """A res_high_po unit and the pitch at which Magic's generator arrays it."""
        unit = self.device(kind_name, w_um, l_um)
        kind = device_kind(kind_name)
        key = f"{kind.name}_w{w_um:g}_l{l_um:g}_pitch".replace(".", "p")
        pitch = self._stored(key)
        if pitch is not None:
            return unit, pitch
        params = list(kind.generator(w_um, l_um))
        params[params.index("nx") + 1] = 2
        run, output = self._run(key, _device_script(kind.model, params))
        _, layers, _ = _read_unit(run, output)
        bodies = sorted(clusters([rect for name in ("ppolyres", "xpolyres") for rect in layers.get(name, [])]))
        if len(bodies) != 2:
            raise ToolError(f"the probe in {run} expected two resistor bodies side by side, found {len(bodies)}")
        pitch = bodies[1][0] - bodies[0][0]
        self._store(key, pitch)
        return unit, pitch

    def _kit(self):
        if self._rules is None:
            stored = self._stored("rules")
            if stored is None:
                _, output = self._run("rules", _rules_script())
                rules, defaults = _read_rules(output)
                stored = {"rules": rules, "defaults": defaults}
                self._store("rules", stored)
            self._rules = stored
        return self._rules

    def rules(self):
        """Rule values in nm, from the kit's Magic rules and the rule set of its generators."""
        return self._kit()["rules"]

    def defaults(self, model):
        """A generator's default parameters, as text."""
        return self._kit()["defaults"][model]

    def model_bins(self, kind):
        """Edges in um of every model bin of a MOS device, read from the kit's combined models."""
        key = f"bins_{kind.name}"
        bins = self._stored(key)
        if bins is None:
            try:
                text = self.kit.fet_models.read_text()
            except OSError as error:
                raise ToolError(f"cannot read the kit's FET models {self.kit.fet_models}: {error.strerror}") from None
            bins = model_bins(text, kind)
            self._store(key, bins)
        return bins

    def limits(self, kind_name):
        """The W and L that one unit of a device may take."""
        kind = device_kind(kind_name)
        bins = self.model_bins(kind) if kind.family == "mos" else None
        return limits(kind, self.defaults(kind.model), bins)


@contextmanager
def staged(kit, folder):
    """A probe whose findings reach the cache under `folder` only when the block ends without an error, so
    that a refused gallery leaves the cache, and the build folder that holds it, as they were. The scratch
    folder is removed, unless the error names a file in it (the magic.out of a failed Magic run)."""
    scratch = Path(tempfile.mkdtemp(prefix="taycell-probe-"))
    probe = Probe(kit, folder, scratch)
    try:
        yield probe
        probe.keep()
    except BaseException as error:
        if str(scratch) not in str(error):
            shutil.rmtree(scratch, ignore_errors=True)
        raise
    shutil.rmtree(scratch, ignore_errors=True)
