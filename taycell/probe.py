"""Device geometry read back from Magic, one short run per parameter set."""

import json
from dataclasses import dataclass
from pathlib import Path

from taycell.errors import ToolError
from taycell.kit import device_kind
from taycell.magfile import bounding, clusters, read_mag, scaled, touching
from taycell.tools import atomic_write, run_magic

PROBE_VERSION = 3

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
    "mcon_width": ("width", "viali"),
}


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


def _device_script(model, w_um, l_um):
    return f"""drc off
box 0 0 0 0
load probe -quiet
box 0 0 0 0
magic::gencell sky130::{model} unit w {w_um} l {l_um} nf 1 guard 0
puts "TAYCELL CELL [instance list celldef unit]"
writeall force
puts "TAYCELL DONE"
quit -noprompt
"""


def _rules_script():
    lines = ["drc off"]
    for key, query in RULES.items():
        lines.append(f'puts "TAYCELL RULE {key} [tech drc {" ".join(query)}]"')
    lines += ['puts "TAYCELL DONE"', "quit -noprompt", ""]
    return "\n".join(lines)


def _parse_device(folder, output):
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
    factor = scale

    def placed(rect):
        raw = scaled(rect, factor)
        return (raw[0] + int(round(tx * parent_scale)), raw[1] + int(round(ty * parent_scale)),
                raw[2] + int(round(tx * parent_scale)), raw[3] + int(round(ty * parent_scale)))

    box = use["box"]
    width = int(round((box[2] - box[0]) * parent_scale))
    height = int(round((box[3] - box[1]) * parent_scale))

    contacts = [placed(rect) for name in ("mvndiffc", "mvpdiffc") for rect in layers.get(name, [])]
    polycont = [placed(rect) for rect in layers.get("polycont", [])]
    diffs = [placed(rect) for name in ("mvndiff", "mvpdiff", "mvnmos", "mvpmos") for rect in layers.get(name, [])]
    metal = [placed(rect) for name in ("metal1", "viali") for rect in layers.get(name, [])]
    if not contacts or not polycont or not diffs or not metal:
        raise ToolError(f"the probe in {folder} found no contacts, gate or metal1 in {cellname}")

    pieces = clusters(metal)
    stripes = sorted((piece for piece in pieces if any(touching(piece, c) for c in contacts)), key=lambda r: r[0])
    gates = sorted((piece for piece in pieces if any(touching(piece, c) for c in polycont)), key=lambda r: r[1])
    if len(stripes) != 2 or len(gates) != 2:
        raise ToolError(f"the probe expected two metal1 stripes and two gate pads in {cellname}, "
                        f"found {len(stripes)} and {len(gates)}")
    return Geometry(
        cellname=cellname,
        width=width,
        height=height,
        source=stripes[0],
        drain=stripes[1],
        gate_bottom=gates[0],
        gate_top=gates[1],
        diff=bounding(diffs),
    )


class Probe:
    """Cache of device geometry and rule values under build/probe."""

    def __init__(self, kit, folder):
        self.kit = kit
        self.folder = Path(folder)
        self._rules = None

    def device(self, kind_name, w_um, l_um):
        kind = device_kind(kind_name)
        key = f"{kind.name}_w{w_um:g}_l{l_um:g}".replace(".", "p")
        cache = self.folder / f"{key}.json"
        if cache.is_file():
            stored = json.loads(cache.read_text())
            if stored.get("version") == PROBE_VERSION:
                return Geometry(**{name: tuple(value) if isinstance(value, list) else value
                                   for name, value in stored["geometry"].items()})
        run = self.folder / key
        script = run / "probe.tcl"
        atomic_write(script, _device_script(kind.model, w_um, l_um))
        for old in run.glob("*.mag"):
            old.unlink()
        output = run_magic(self.kit, script, run)
        geometry = _parse_device(run, output)
        atomic_write(cache, json.dumps({"version": PROBE_VERSION, "geometry": geometry.__dict__}, indent=1))
        return geometry

    def rules(self):
        if self._rules is not None:
            return self._rules
        cache = self.folder / "rules.json"
        if cache.is_file():
            stored = json.loads(cache.read_text())
            if stored.get("version") == PROBE_VERSION:
                self._rules = stored["rules"]
                return self._rules
        run = self.folder / "rules"
        script = run / "rules.tcl"
        atomic_write(script, _rules_script())
        output = run_magic(self.kit, script, run)
        rules = {}
        for line in output.splitlines():
            if line.startswith("TAYCELL RULE "):
                words = line.split()
                if len(words) != 4 or not words[3].isdigit():
                    raise ToolError(f"Magic gave no value for rule {words[2] if len(words) > 2 else line!r}")
                rules[words[2]] = int(words[3]) * 5
        missing = set(RULES) - set(rules)
        if missing:
            raise ToolError(f"Magic gave no value for rules {sorted(missing)}")
        atomic_write(cache, json.dumps({"version": PROBE_VERSION, "rules": rules}, indent=1))
        self._rules = rules
        return rules
