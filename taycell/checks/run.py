"""The check command: read each cell's views, run the three checks and print their tables."""

from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from taycell.checks import Failure
from taycell.checks.balance import matched_exchanges, worst_difference
from taycell.checks.centroid import largest_spread
from taycell.checks.extraction import LayoutReading
from taycell.checks.groups import matched_groups
from taycell.checks.netlists import net_key, read_extracted, read_extraction, read_schematic
from taycell.checks.structure import check_ring, check_rows, size_text
from taycell.errors import ToolError
from taycell.kit import DEVICES
from taycell.layout import GRID_NM

TAP_OF_POLARITY = {"n": "p", "p": "n"}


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
    structure_reason: str = ""
    balance: str = "-"
    balance_percent: str = "-"
    balance_nets: str = "-"
    balance_compared: str = "-"
    balance_reason: str = ""

    def passed(self):
        return not self.centroid_reason and not self.structure_reason and not self.balance_reason


def keyed(transistor):
    names = {terminal: net_key(net) if net else net for terminal, net in transistor.terminals().items()}
    return replace(transistor, **names)


def agree(reading, extracted, path):
    """The layout reading and Magic's extraction hold the same devices, by model, size and labelled nets.

    signoff names the extracted nets after the schematic, so the reading must already use the schematic's
    names for the ports of placed cells. Nets are compared flattened and in lower case.
    """
    known = {net_key(name) for name in reading.labels()}
    ours = Counter(keyed(item.transistor).signature(known) for item in reading.devices)
    theirs = Counter(keyed(device).signature(known) for device in extracted)
    if ours == theirs:
        return

    def describe(signature):
        model, w, l, gate, (source, drain), body = signature
        return f"{model} {w:g}/{l:g} g {gate} s/d {source} {drain} b {body}"

    only_ours, only_theirs = ours - theirs, theirs - ours
    parts = []
    if only_ours:
        parts.append(f"the layout has {sum(only_ours.values())} device(s) that {path} lacks, "
                     f"first {describe(min(only_ours))}")
    if only_theirs:
        parts.append(f"{path} has {sum(only_theirs.values())} device(s) that the layout reading lacks, "
                     f"first {describe(min(only_theirs))}")
    raise Failure("the layout disagrees with Magic's extraction: " + "; ".join(parts))


def tap_kind(group):
    models = {model for model, _, _ in group.sizes()}
    kinds = {kind.polarity for kind in DEVICES.values() if kind.model in models}
    if len(models) != 1 or len(kinds) != 1:
        raise Failure(f"group {group.name} has units of models {sorted(models)}, and no one tap ring type fits them")
    return TAP_OF_POLARITY[kinds.pop()]


def structure(group, reading):
    """Rows and tap ring of one group: (rows, dummies, reasons)."""
    sizes = group.sizes()
    if len(sizes) != 1:
        listed = ", ".join(f"{model} {size_text((w, l))}" for model, w, l in sizes)
        return 0, [], [f"group {group.name} mixes unit sizes {listed}"]
    bodies = sorted({device.first.b for device in group.devices})
    if len(bodies) != 1:
        return 0, [], [f"group {group.name} mixes body nets {', '.join(bodies)}"]
    model, w, l = sizes[0]
    units = group.layout_units()
    chosen = {id(unit) for unit in units}
    tied = [item for item in reading.devices
            if id(item) not in chosen and item.transistor.model == model
            and item.transistor.g == item.transistor.s == item.transistor.d == group.body]
    report = check_rows(units, tied, (round(w, 3), round(l, 3)),
                        lambda item: (round(item.transistor.w, 3), round(item.transistor.l, 3)))
    gates = db.Region()
    for item in units + report.dummies:
        gates += item.gate
    reasons = report.reasons + check_ring(group.name, tap_kind(group), group.body, gates, reading)
    return report.rows, report.dummies, reasons


def check_balance(cell, folders, result):
    """Wiring balance from the schematic and Magic's extraction alone, so a missing layout leaves it running."""
    extracted_path = folders.extracted / f"{cell}.spice"
    try:
        schematic = read_schematic(folders.views / f"{cell}.sch", folders.spice / f"{cell}.spice", cell)
        exchanges = matched_exchanges(schematic)
        result.balance_compared = ", ".join(found.text(schematic) for found in exchanges)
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

    rows, dummies, reasons = 0, 0, []
    try:
        for group in groups:
            found_rows, found_dummies, found_reasons = structure(group, reading)
            rows += found_rows
            dummies += len(found_dummies)
            reasons += found_reasons
    except (Failure, RuntimeError) as exc:
        reasons.append(str(exc))
    result.rows, result.dummies = str(rows), str(dummies)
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
    print(f"{'cell':<{width}}  {'rows':>4}  {'dummies':>7}  result")
    for result in results:
        print(f"{result.cell:<{width}}  {result.rows:>4}  {result.dummies:>7}  {verdict(result.structure_reason)}")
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
