"""Resistor strings and MIM arrays drawn with KLayout at test time, with their schematics and netlists."""

from dataclasses import dataclass, field


from drawn_cases import GENERATOR, Drawing, Group, draw_ring, grown

RESISTOR = "sky130_fd_pr__res_high_po_0p69"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# resistor unit in nm: a 0.69 um body along y between two contacted heads
BODY_W_NM = 690
BODY_L_NM = 5000
HEAD_NM = 2080
RESISTOR_PITCH_NM = 2000
CLEAR_NM = 800
RING_NM = 600

# capacitor unit in nm: a square capm plate over a larger metal3 plate
PLATE_NM = 4000
BOTTOM_MARGIN_NM = 400
CAPACITOR_PITCH_NM = 6000
VIA_NM = 200


@dataclass
class ResistorCase:
    """R1 and R2 in series strings of equal units, laid in rows from the pattern (A for R1, B for R2, a dot
    for a dummy inside the row, a space for a place that neither view fills), with a tied-off dummy at both
    ends of every row and a contacted p ring on VSS. Offsets move the first unit of R1 or R2 in x (nm),
    `undrawn` names dummies of the schematic that the layout leaves out, `dummy_nets` and `dummy_length`
    give named dummies other nets or another body length, and the other options each plant one fault."""

    name: str = "tc_check"
    rows: tuple = ("ABBA",)
    offset: dict = field(default_factory=dict)
    drop_right_dummy: bool = False
    ring: bool = True
    card: str = ""
    undrawn: tuple = ()
    dummy_nets: dict = field(default_factory=dict)
    dummy_length: dict = field(default_factory=dict)


@dataclass
class CapacitorCase:
    """C1 and C2 of equal units in a grid from the pattern (A for C1, B for C2, top row first) with a ring of
    dummies all round, their plates on VSS. `drop` leaves out the dummy column or row on the sides named, a
    channel widens the space after the second column (nm), and `dummy_nets` and `dummy_plate` give named
    dummies other plate nets or another plate width."""

    name: str = "tc_check"
    pattern: tuple = ("AB", "BA")
    offset: dict = field(default_factory=dict)
    drop: tuple = ()
    dummy_net: str = "VSS"
    channel_nm: int = 0
    dummy_nets: dict = field(default_factory=dict)
    dummy_plate: dict = field(default_factory=dict)


def resistor_nodes(device, count):
    """Nodes of one string: the P port, the inner nodes named after the unit before them, the M port."""
    return [f"{device}P"] + [f"{device}_{index}" for index in range(1, count)] + [f"{device}M"]


def draw_resistor(drawing, name, x, y, p, m, length_nm=BODY_L_NM):
    """A unit with its body from y to y + length_nm between two heads, P at the bottom."""

    def draw():
        drawing.box("poly", 0, -HEAD_NM, BODY_W_NM, length_nm + HEAD_NM)
        drawing.box("poly_res", 0, 0, BODY_W_NM, length_nm)
        drawing.box("rpm", -290, -HEAD_NM - 200, BODY_W_NM + 290, length_nm + HEAD_NM + 200)
        drawing.box("psdm", -110, -HEAD_NM - 110, BODY_W_NM + 110, length_nm + HEAD_NM + 110)
        return {"p": drawing.pad("li", BODY_W_NM // 2, -HEAD_NM // 2),
                "m": drawing.pad("li", BODY_W_NM // 2, length_nm + HEAD_NM // 2)}

    drawing.place(name, f"res_high_po_0p69_L{length_nm}", draw, x, y, {"p": p, "m": m})


def resistor_units(case):
    """Schematic units as (name, P, M, matched) in schematic order, dummies last."""
    letters = "".join(case.rows)
    units = []
    for letter, device in (("A", "R1"), ("B", "R2")):
        nodes = resistor_nodes(device, letters.count(letter))
        units += [(f"{device}_{index}", nodes[index - 1], nodes[index], "res") for index in range(1, len(nodes))]
    dummies = 2 * len(case.rows) + letters.count(".")
    return units + [(f"RD_{index}", "VSS", "VSS", "") for index in range(1, dummies + 1)]


def draw_resistors(case):
    drawing = Drawing(case.name)
    schematic = {name: (p, m) for name, p, m, _ in resistor_units(case)}
    placed = {"R1": 0, "R2": 0}
    dummy = 0
    width = (len(case.rows[0]) + 2) * RESISTOR_PITCH_NM
    row_height = BODY_L_NM + 2 * HEAD_NM + CLEAR_NM
    for row, letters in enumerate(case.rows):
        y = CLEAR_NM + HEAD_NM + row * row_height
        slots = ["D"] + list(letters) + ([] if case.drop_right_dummy and row == 0 else ["D"])
        for column, letter in enumerate(slots):
            x = CLEAR_NM + column * RESISTOR_PITCH_NM
            if letter == " ":
                continue
            if letter in "D.":
                dummy += 1
                name = f"RD_{dummy}"
                p, m = case.dummy_nets.get(name, ("VSS", "VSS"))
                if name not in case.undrawn:
                    draw_resistor(drawing, name, x, y, p, m, case.dummy_length.get(name, BODY_L_NM))
                    drawing.devices.append((name, p, m, case.dummy_length.get(name, BODY_L_NM)))
                continue
            device = "R1" if letter == "A" else "R2"
            placed[device] += 1
            shift = case.offset.get(device, 0) if placed[device] == 1 else 0
            p, m = schematic[f"{device}_{placed[device]}"]
            draw_resistor(drawing, f"{device}_{placed[device]}", x + shift, y, p, m)
            drawing.devices.append((f"{device}_{placed[device]}", p, m, BODY_L_NM))
        if case.drop_right_dummy and row == 0:
            dummy += 1

    inner = (0, 0, width + 2 * CLEAR_NM, len(case.rows) * row_height + CLEAR_NM)
    if case.ring:
        draw_ring(drawing, Group(), "n", "VSS", inner, grown(inner, RING_NM), first=True, row_y=CLEAR_NM)
    else:
        # the substrate still needs its name from a contacted tap
        drawing.tap("n", "VSS", -4000, -4000, -2000, -3400)
    return drawing


def draw_capacitor(drawing, name, x, y, top, bottom, plate_nm=PLATE_NM):
    """A unit with its plate from x, y over a larger metal3 bottom plate."""

    def draw():
        drawing.box("capm", 0, 0, plate_nm, PLATE_NM)
        drawing.box("met4", 0, 0, plate_nm, PLATE_NM)
        side = PLATE_NM + 2 * BOTTOM_MARGIN_NM
        drawing.box("met3", -BOTTOM_MARGIN_NM, -BOTTOM_MARGIN_NM, side + VIA_NM + BOTTOM_MARGIN_NM // 2,
                    PLATE_NM + BOTTOM_MARGIN_NM)
        for step in range(4):
            cut = 500 + step * 800
            drawing.box("via3", cut, 500, cut + VIA_NM, 500 + VIA_NM)
        drawing.box("via3", side, 1000, side + VIA_NM, 1000 + VIA_NM)
        drawing.box("met4", side - 100, 0, side + VIA_NM + 100, PLATE_NM)
        return {"c0": ("met4", plate_nm // 2, PLATE_NM // 2), "c1": ("met3", PLATE_NM + 200, PLATE_NM // 2)}

    drawing.place(name, f"cap_mim_m3_1_W{plate_nm}", draw, x, y, {"c0": top, "c1": bottom})


def capacitor_grid(case):
    """Letters of the whole array, top row first, with D for a dummy and '' where one is dropped."""
    columns = len(case.pattern[0]) + 2
    edge = ["D"] * columns
    grid = [list(edge)] + [["D", *row, "D"] for row in case.pattern] + [list(edge)]
    for side in case.drop:
        for row in grid:
            if side == "right":
                row[-1] = ""
            if side == "left":
                row[0] = ""
        if side == "top":
            grid[0] = [""] * columns
        if side == "bottom":
            grid[-1] = [""] * columns
    return grid


def capacitor_units(case):
    letters = "".join(case.pattern)
    dummies = sum(row.count("D") for row in capacitor_grid(case))
    units = [(f"{device}_{index}", f"{device}T", f"{device}B", "cap")
             for letter, device in (("A", "C1"), ("B", "C2")) for index in range(1, letters.count(letter) + 1)]
    return units + [(f"CD_{index}", case.dummy_net, case.dummy_net, "") for index in range(1, dummies + 1)]


def draw_capacitors(case):
    drawing = Drawing(case.name)
    grid = capacitor_grid(case)
    placed = {"C1": 0, "C2": 0}
    dummy = 0
    for row, letters in enumerate(grid):
        y = (len(grid) - 1 - row) * CAPACITOR_PITCH_NM
        for column, letter in enumerate(letters):
            x = column * CAPACITOR_PITCH_NM + (case.channel_nm if column >= 2 else 0)
            if letter == "D":
                dummy += 1
                name = f"CD_{dummy}"
                top, bottom = case.dummy_nets.get(name, (case.dummy_net, case.dummy_net))
                plate = case.dummy_plate.get(name, PLATE_NM)
                draw_capacitor(drawing, name, x, y, top, bottom, plate)
                drawing.devices.append((name, top, bottom, plate))
            elif letter:
                device = "C1" if letter == "A" else "C2"
                placed[device] += 1
                shift = case.offset.get(device, 0) if placed[device] == 1 else 0
                name = f"{device}_{placed[device]}"
                draw_capacitor(drawing, name, x + shift, y, f"{device}T", f"{device}B")
                drawing.devices.append((name, f"{device}T", f"{device}B", PLATE_NM))
    return drawing


def schematic_text(symbol, attributes, ports, units):
    lines = [GENERATOR, "v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (unit, *_, mark) in enumerate(units):
        extra = f"\nmatched={mark}" if mark else ""
        lines.append(f"C {{{symbol}}} {index * 160} 0 0 0 {{name={unit}\n{attributes}{extra}\n}}")
    return "\n".join(lines) + "\n"


def inner(net):
    """A net as signoff writes it in an extraction: ports as they are, the others in lower case."""
    return net if net.endswith(("P", "M", "T", "B")) or net == "VSS" else net.lower()


def resistor_views(case):
    ports = ["R1P", "R1M", "R2P", "R2M", "VSS"]
    units = resistor_units(case)
    drawing = draw_resistors(case)
    cards = [f"X{name} {m} {p} VSS {RESISTOR} L=5 mult=1 m=1" for name, p, m, _ in units]
    if case.card:
        cards[0] = case.card
    extracted = [f"X{index} {inner(p)} {inner(m)} VSS {RESISTOR} l={length / 1000:g}"
                 for index, (_, p, m, length) in enumerate(drawing.devices)]
    nodes = [resistor_nodes(device, len([unit for unit in units if unit[0].startswith(device + "_")]))
             for device in ("R1", "R2")]
    wiring = [f"{inner(net)} VSS {(index + 1) * 1e-15:g}" for string in nodes for index, net in enumerate(string)]
    views = schematic_text("sky130_fd_pr/res_high_po_0p69.sym", "L=5\nmodel=res_high_po_0p69\nspiceprefix=X\nmult=1",
                           ports, units)
    return drawing, ports, cards, extracted, wiring, views


def capacitor_views(case):
    ports = ["C1T", "C1B", "C2T", "C2B", "VSS"]
    units = capacitor_units(case)
    drawing = draw_capacitors(case)
    cards = [f"X{name} {top} {bottom} {CAPACITOR} W=4 L=4 MF=1 m=1" for name, top, bottom, _ in units]
    extracted = [f"X{index} {inner(top)} {inner(bottom)} {CAPACITOR} l=4 w={plate / 1000:g}"
                 for index, (_, top, bottom, plate) in enumerate(drawing.devices)]
    wiring = ["C1T VSS 2e-15", "C2T VSS 2e-15", "C1B VSS 4e-15", "C2B VSS 4e-15", "C1T C1B 1e-15",
              "C2T C2B 1e-15"]
    views = schematic_text("sky130_fd_pr/cap_mim_m3_1.sym", "W=4\nL=4\nMF=1\nmodel=cap_mim_m3_1\nspiceprefix=X",
                           ports, units)
    return drawing, ports, cards, extracted, wiring, views


def write_case(case, folder):
    """Write gds/, extracted/, views/ and spice/ of one case under folder; returns the four folders."""
    folders = {name: folder / name for name in ("gds", "extracted", "views", "spice")}
    for path in folders.values():
        path.mkdir(parents=True, exist_ok=True)
    made = resistor_views(case) if isinstance(case, ResistorCase) else capacitor_views(case)
    drawing, ports, cards, extracted, wiring, views = made

    drawing.layout.write(str(folders["gds"] / f"{case.name}.gds"))
    header = f".subckt {case.name} {' '.join(ports)}"
    (folders["views"] / f"{case.name}.sch").write_text(views)
    (folders["spice"] / f"{case.name}.spice").write_text(
        "\n".join([GENERATOR, f"** sch_path: {case.name}.sch", header, *cards, ".ends", ".end"]) + "\n")
    capacitors = [f"Cw{index} {text}" for index, text in enumerate(wiring)]
    (folders["extracted"] / f"{case.name}.spice").write_text(
        "\n".join([f"{GENERATOR}, extracted by Magic", header, *extracted, *capacitors, f".ends {case.name}"]) + "\n")
    return folders


def check(case, folder):
    """Draw and write one case, then run the checks on it; returns the cell's result row."""
    from taycell.checks.record import Folders
    from taycell.checks.run import check_cell

    folders = write_case(case, folder)
    return check_cell(case.name, Folders(folders["gds"], folders["extracted"], folders["views"], folders["spice"]))
