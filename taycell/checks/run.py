"""The check command: read each cell's views, run the three checks and print their tables."""

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from taycell.checks import Failure
from taycell.checks.balance import matched_exchanges, worst_difference
from taycell.checks.centroid import largest_spread
from taycell.checks.extraction import LayoutReading
from taycell.checks.groups import matched_groups
from taycell.checks.netlists import flat_name, net_key, read_extracted, read_extraction, read_schematic
from taycell.checks.structure import check_ring, check_rows, check_surround, size_text
from taycell.errors import ToolError
from taycell.kit import DEVICES
from taycell.layout import GRID_NM

TAP_OF_POLARITY = {"n": "p", "p": "n"}
SHOWN_PAIRS = 6


@dataclass(frozen=True)
class Folders:
    gds: Path
    extracted: Path
    views: Path
    spice: Path


@dataclass
class Result:
    cell: str
    centroid: str = "-"
    centroid_reason: str = ""
    rows: str = "-"
    dummies: str = "-"
    checked: str = "-"
    structure_reason: str = ""
    balance: str = "-"
    balance_percent: str = "-"
    balance_nets: str = "-"
    balance_compared: str = "-"
    balance_reason: str = ""

    def passed(self):
        return not self.centroid_reason and not self.structure_reason and not self.balance_reason


def keyed(unit):
    return unit.moved(net_key)


def agree(reading, extracted, path):
    """The layout reading and Magic's extraction hold the same units, by model, size and labelled nets.

    signoff names the extracted nets after the schematic, so the reading must already use the schematic's
    names for the ports of placed cells. Nets are compared flattened and in lower case.
    """
    known = {net_key(name) for name in reading.labels()}
    examples = {}

    def counted(units):
        found = Counter()
        for unit in units:
            signature = keyed(unit).signature(known)
            found[signature] += 1
            examples.setdefault(signature, keyed(unit))
        return found

    ours = counted(item.unit for item in reading.devices)
    theirs = counted(extracted)
    if ours == theirs:
        return

    def describe(signatures):
        return examples[min(signatures, key=str)].text(known)

    only_ours, only_theirs = ours - theirs, theirs - ours
    parts = []
    if only_ours:
        parts.append(f"the layout has {sum(only_ours.values())} device(s) that {path} lacks, "
                     f"first {describe(only_ours)}")
    if only_theirs:
        parts.append(f"{path} has {sum(only_theirs.values())} device(s) that the layout reading lacks, "
                     f"first {describe(only_theirs)}")
    raise Failure("the layout disagrees with Magic's extraction: " + "; ".join(parts))


def tap_kind(group):
    """The tap ring that a group needs: p for nfets and resistors on the substrate, n for pfets."""
    models = {model for model, _, _ in group.sizes()}
    if group.family == "res":
        return "p"
    kinds = {kind.polarity for kind in DEVICES.values() if kind.model in models}
    if len(models) != 1 or len(kinds) != 1:
        raise Failure(f"group {group.name} has units of models {sorted(models)}, and no one tap ring type fits them")
    return TAP_OF_POLARITY[kinds.pop()]


def dummy_net(group, size, schematic):
    """The net on both plates of the schematic's tied-off capacitor units of the group's size."""
    nets = sorted({device.first.c0 for device in schematic
                   if device.first.family == "cap" and not device.matched and device.first.size == size
                   and device.first.tied_to(device.first.c0)})
    if len(nets) != 1:
        found = f"them on {', '.join(nets)}" if nets else "none"
        raise Failure(f"group {group.name} needs tied-off capacitor units of {size_text(size)} in the schematic to "
                      f"name its dummy net, and it has {found}")
    return nets[0]


def structure(group, reading, schematic):
    """Rows and tap ring of one group, or the dummies all round a capacitor array: (rows, dummies, what was
    checked, reasons)."""
    sizes = group.sizes()
    if len(sizes) != 1:
        listed = ", ".join(f"{model} {size_text((w, l))}" for model, w, l in sizes)
        return 0, [], "-", [f"group {group.name} mixes unit sizes {listed}"]
    model, *size = sizes[0]
    size = tuple(size)
    units = group.layout_units()
    chosen = {id(unit) for unit in units}
    others = [item for item in reading.devices if id(item) not in chosen]

    if group.family == "cap":
        net = dummy_net(group, size, schematic)
        report = check_surround(group.units, [item for item in others if item.unit.family == "cap"], size, net,
                                reading.dbu_nm)
        return report.rows, report.dummies, "dummies all round", report.reasons

    bodies = sorted({device.first.b for device in group.devices})
    if len(bodies) != 1:
        return 0, [], "-", [f"group {group.name} mixes body nets {', '.join(bodies)}"]
    tied = [item for item in others if item.unit.model == model and item.unit.tied_to(group.body)]
    report = check_rows(units, tied, size, lambda item: item.unit.size)
    areas = db.Region()
    for item in units + report.dummies:
        areas += item.area
    kind = tap_kind(group)
    reasons = report.reasons + check_ring(group.name, kind, group.body, areas, reading)
    return report.rows, report.dummies, f"end dummies, {kind} ring", reasons


def compared_text(exchange, schematic):
    """The nets of one exchange for the table, with a long resistor string cut down to its ends."""
    pairs = [f"{flat_name(net)}/{flat_name(partner)}" for net, partner in exchange.nets(schematic)]
    if len(pairs) <= SHOWN_PAIRS:
        return ", ".join(pairs)
    return f"{pairs[0]}, {pairs[1]}, ..., {pairs[-1]} ({len(pairs)} pairs)"


def check_balance(cell, folders, result):
    """Wiring balance from the schematic and Magic's extraction alone, so a missing layout leaves it running."""
    extracted_path = folders.extracted / f"{cell}.spice"
    try:
        schematic = read_schematic(folders.views / f"{cell}.sch", folders.spice / f"{cell}.spice", cell)
        exchanges = matched_exchanges(schematic)
        result.balance_compared = ", ".join(compared_text(found, schematic) for found in exchanges)
        worst = worst_difference(schematic, read_extraction(extracted_path, cell), extracted_path, exchanges)
    except (Failure, ToolError, OSError, UnicodeError) as exc:
        result.balance_reason = str(exc)
        return
    result.balance = f"{worst.difference:.2f} fF"
    result.balance_percent = f"{worst.percent:.1f} %"
    result.balance_nets = worst.where()
    if not worst.passed():
        result.balance_reason = f"wiring differs: {worst.values()} (limit {worst.limit:.2f} fF)"


def check_cell(cell, folders):
    result = Result(cell)
    check_balance(cell, folders, result)
    try:
        reading = LayoutReading(folders.gds / f"{cell}.gds")
        schematic = read_schematic(folders.views / f"{cell}.sch", folders.spice / f"{cell}.spice", cell)
        reading.use_aliases(schematic.aliases)
        extracted_path = folders.extracted / f"{cell}.spice"
        agree(reading, read_extracted(extracted_path, cell), extracted_path)
        groups = matched_groups(schematic, reading.devices)
    except (Failure, ToolError, OSError, RuntimeError, UnicodeError) as exc:
        result.centroid_reason = result.structure_reason = str(exc)
        return result

    try:
        worst = largest_spread({group.name: {name: [item.place for item in found]
                                             for name, found in group.units.items()} for group in groups})
        result.centroid = f"{worst.distance:.1f} nm"
        if not worst.passed():
            result.centroid_reason = (f"centroids differ by {worst.distance:.1f} nm in group {worst.group} "
                                      f"({worst.first} and {worst.second}), more than the {GRID_NM} nm grid")
    except Failure as exc:
        result.centroid_reason = str(exc)

    rows, dummies, checked, reasons = 0, 0, [], []
    try:
        for group in groups:
            found_rows, found_dummies, found_checked, found_reasons = structure(group, reading, schematic)
            rows += found_rows
            dummies += len(found_dummies)
            if found_checked not in checked:
                checked.append(found_checked)
            reasons += found_reasons
    except (Failure, RuntimeError) as exc:
        reasons.append(str(exc))
    result.rows, result.dummies = str(rows), str(dummies)
    result.checked = "; ".join(checked) or "-"
    if reasons:
        more = f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""
        result.structure_reason = reasons[0] + more
    return result


def verdict(reason):
    return f"FAIL {reason}" if reason else "pass"


def print_tables(results):
    width = max([len("cell")] + [len(result.cell) for result in results])
    print("common centroid")
    print(f"{'cell':<{width}}  {'largest':>10}  result")
    for result in results:
        print(f"{result.cell:<{width}}  {result.centroid:>10}  {verdict(result.centroid_reason)}")
    print()
    print("structure")
    checked = max([len("checked")] + [len(result.checked) for result in results])
    print(f"{'cell':<{width}}  {'rows':>4}  {'dummies':>7}  {'checked':<{checked}}  result")
    for result in results:
        print(f"{result.cell:<{width}}  {result.rows:>4}  {result.dummies:>7}  {result.checked:<{checked}}  "
              f"{verdict(result.structure_reason)}")
    print()
    print("wiring balance")
    nets = max([len("nets")] + [len(result.balance_nets) for result in results])
    compared = max([len("compared")] + [len(result.balance_compared) for result in results])
    print(f"{'cell':<{width}}  {'compared':<{compared}}  {'worst':>10}  {'of larger':>9}  {'nets':<{nets}}  result")
    for result in results:
        print(f"{result.cell:<{width}}  {result.balance_compared:<{compared}}  {result.balance:>10}  "
              f"{result.balance_percent:>9}  {result.balance_nets:<{nets}}  {verdict(result.balance_reason)}")


def check_cells(cells, folders):
    """Check every cell, print the three tables and return the exit status."""
    results = [check_cell(cell, folders) for cell in cells]
    print_tables(results)
    failed = sum(not result.passed() for result in results)
    print(f"\ntaycell: {len(results) - failed} of {len(results)} cells pass all three checks")
    return 1 if failed else 0
