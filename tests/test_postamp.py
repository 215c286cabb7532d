import re
import tomllib
from collections import Counter
from itertools import takewhile

import pytest

from taycell import gallery
from taycell.errors import ParameterError

SIZES = "blocks/postamp/sizes.toml"


def spice_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and element lines of every subcircuit, by name."""
    found, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def value(words, name):
    for word in words:
        key, _, text = word.partition("=")
        if key.lower() == name:
            return float(text)
    return None


def flat_devices(found, name, nets=None, path=""):
    """Every kit device under subcircuit `name`, as (model, nets, W, L) with its count of units. m= is expanded
    into units, a device whose terminals all sit on one net (a dummy) is dropped, and a capacitor is judged
    by its plates alone."""
    ports, lines = found[name]
    nets = nets or {port: port for port in ports}
    devices = Counter()
    for line in lines:
        words = line.split()
        plain = list(takewhile(lambda word: "=" not in word, words))
        model, pins = plain[-1], [nets.get(pin, f"{path}{pin}") for pin in plain[1:-1]]
        if model in found:
            devices.update(flat_devices(found, model, dict(zip(found[model][0], pins)), f"{path}{words[0]}/"))
            continue
        units = int(value(words, "m") or 1) * int(value(words, "mult") or 1)
        if len(set(pins)) == 1:
            continue
        if model.endswith("cap_mim_m3_1") or words[0][0].lower() == "c":
            devices[("cap", tuple(sorted(pins)), None, None)] += units
            continue
        devices[(model, tuple(pins), value(words, "w"), value(words, "l"))] += units
    return devices


def built_netlist(taycell, gallery_views, tmp_path):
    out = tmp_path / "spice"
    done = taycell("netlist", "postamp", "--views", gallery_views, "--out", out)
    assert done.returncode == 0, done.stderr
    return (out / "postamp.spice").read_text()


def test_block_has_the_prototype_devices_and_nets(taycell, repo, gallery_views, xschem_home, tmp_path):
    block = subcircuits(built_netlist(taycell, gallery_views, tmp_path))
    prototype = subcircuits((repo / "tests" / "fixtures" / "prototype_postamp.spice").read_text())

    assert block["postamp"][0] == prototype["postamp"][0] == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
    built = flat_devices(block, "postamp")
    wanted = flat_devices(prototype, "postamp")
    transistors = {device: count for device, count in built.items() if device[0] != "cap"}
    assert transistors == {device: count for device, count in wanted.items() if device[0] != "cap"}

    # the compensation: eight MIM units from OUT to each folding node where the prototype has one capacitor
    assert {device[1]: count for device, count in built.items() if device[0] == "cap"} == {
        ("FBR", "OUT"): 8, ("FTR", "OUT"): 8}
    assert {device[1] for device in wanted if device[0] == "cap"} == {("FBR", "OUT"), ("FTR", "OUT")}


def test_flattening_shows_a_moved_wire(repo):
    prototype = (repo / "tests" / "fixtures" / "prototype_postamp.spice").read_text()
    moved = prototype.replace("XMSW SWD PCAS SP", "XMSW SWD NCAS SP")
    assert flat_devices(subcircuits(moved), "postamp") != flat_devices(subcircuits(prototype), "postamp")


def test_flattening_counts_units():
    text = ".subckt top A B\nXM1 A A B B nfet w=4 l=1 m=3\nXM2 B B B B nfet w=4 l=1 m=2\n.ends\n"
    assert flat_devices(subcircuits(text), "top") == Counter({("nfet", ("A", "A", "B", "B"), 4.0, 1.0): 3})


# the block's refusals, read from the committed sizes file with one change each
def sizes_entries(repo):
    return tomllib.loads((repo / SIZES).read_text())["cell"]


def block_with(repo, change):
    entries = sizes_entries(repo)
    earlier = {}
    for entry in entries[:-1]:
        earlier[entry["name"]] = gallery.primitive(entry, earlier)
    block = dict(entries[-1], devices=dict(entries[-1]["devices"]))
    change(block, earlier)
    return gallery.primitive(block, earlier)


def test_committed_sizes_make_the_block(repo):
    block = block_with(repo, lambda block, earlier: None)
    cell = block.cell()
    assert [port.name for port in cell.ports] == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
    assert [port.direction for port in cell.ports] == ["inout", "inout", "in", "in", "out", "in"]
    assert [instance.name for instance in cell.instances] == ["XPN", "XPP", "XTOP", "XBOT", "XCC"]
    assert len(cell.device("MOP").unit_names()) == 13
    assert not block.drawn


def lacking(block, earlier):
    del block["devices"]["MNC"]


def adding(block, earlier):
    block["devices"]["MEXTRA"] = {"device": "nfet_g5v0d10v5", "w": 4, "l": 1, "units": 1}


def wrong_polarity(block, earlier):
    block["devices"]["MOP"] = dict(block["devices"]["MOP"], device="nfet_g5v0d10v5")


def garbled_device(block, earlier):
    block["devices"]["MOP"] = {"device": "pfet_g5v0d10v5", "w": 10, "l": 1}


def mirror_as_pair(block, earlier):
    block["pair_n"] = "pa_bottom"


def pair_as_mirror(block, earlier):
    block["top"] = "pa_pair_p"


def pair_as_array(block, earlier):
    block["compensation"] = "pa_pair_n"


def pfet_pair_as_nfet(block, earlier):
    block["pair_n"] = "pa_pair_p"


def nfet_mirror_on_top(block, earlier):
    block["top"] = "pa_bottom"


def unlisted(block, earlier):
    block["bottom"] = "tc_mirror_n11"


REFUSED = [
    (lacking, "devices", r"\blacks device\(s\) MNC\b"),
    (adding, "devices", r"\bMEXTRA\b"),
    (wrong_polarity, "devices", r"\bMOP\b.*\bpfet_g5v0d10v5\b"),
    (garbled_device, "devices", r"\bMOP\b"),
    (mirror_as_pair, "pair_n", r"\bpa_bottom\b.*\bnot a pair\b"),
    (pair_as_mirror, "top", r"\bpa_pair_p\b.*\bnot a mirror\b"),
    (pair_as_array, "compensation", r"\bpa_pair_n\b.*\bnot a array\b"),
    (pfet_pair_as_nfet, "pair_n", r"\bpa_pair_p\b.*\bnfet_g5v0d10v5\b"),
    (nfet_mirror_on_top, "top", r"\bpa_bottom\b"),
    (unlisted, "bottom", r"\btc_mirror_n11\b.*\blisted above\b"),
]


@pytest.mark.parametrize("change, parameter, shown", REFUSED, ids=[case[0].__name__ for case in REFUSED])
def test_block_refuses(repo, change, parameter, shown):
    with pytest.raises(ParameterError) as caught:
        block_with(repo, change)
    assert caught.value.parameter == parameter
    assert re.search(shown, str(caught.value)), str(caught.value)


def test_mirror_without_node_ports_is_refused(repo):
    def inside(block, earlier):
        top = earlier["pa_top"]
        entry = {"name": "pa_top_inside", "primitive": "mirror", "device": top.device, "w": top.w_um,
                 "l": top.l_um, "cascode_w": top.cascode_w_um, "cascode_l": top.cascode_l_um,
                 "ratio": list(top.ratio), "units": top.units}
        earlier["pa_top_inside"] = gallery.primitive(entry, earlier)
        block["top"] = "pa_top_inside"

    with pytest.raises(ParameterError) as caught:
        block_with(repo, inside)
    assert caught.value.parameter == "top"
    assert "nodes" in str(caught.value)


def test_views_of_the_block_hold_no_layout(gallery_views):
    assert (gallery_views / "postamp.sym").is_file() and (gallery_views / "postamp.sch").is_file()
    assert not (gallery_views / "postamp.tcl").exists()
    assert (gallery_views / "pa_top.tcl").is_file()


def test_check_refuses_the_block(taycell, tmp_path):
    done = taycell("check", "postamp", "--build", tmp_path / "build")
    assert done.returncode == 2
    assert done.stderr.startswith("taycell: cell: postamp has no layout yet"), done.stderr


def test_block_schematic_holds_one_instance_per_unit_and_no_multiplier_on_our_cells(repo):
    """The committed schematic places every unit of a plain device as its own instance (NAME_1 .. NAME_n),
    each with mult=1, and the placed cells of ours with no multiplier at all."""
    text = (repo / "views" / "postamp.sch").read_text()
    sizes = tomllib.loads((repo / "blocks" / "postamp" / "sizes.toml").read_text())
    block = next(cell for cell in sizes["cell"] if cell["primitive"] == "postamp")
    for name, device in block["devices"].items():
        found = re.findall(rf"name={name}_(\d+)\b", text)
        assert sorted(map(int, found)) == list(range(1, device["units"] + 1)), name
    assert set(re.findall(r"\bmult=(\S+)", text)) == {"1"}

    placed = re.findall(r"^C \{(pa_\w+)\.sym\} [^{]*\{([^}]*)\}", text, re.M)
    assert sorted(cell for cell, _ in placed) == ["pa_bottom", "pa_comp", "pa_pair_n", "pa_pair_p", "pa_top"]
    for cell, attributes in placed:
        assert not re.search(r"\b(m|mult)=", attributes), (cell, attributes)
