"""The check command: read each cell's inputs once, run the three checks and print their tables."""

from dataclasses import dataclass

import klayout.db as db

from taycell.checks import Failure
from taycell.checks.balance import matched_exchanges, unpaired_groups, worst_difference
from taycell.checks.centroid import largest_spread
from taycell.checks.groups import matched_groups, size_of
from taycell.checks.netlists import flat_name
from taycell.checks.record import read_record
from taycell.checks.structure import check_ring, check_rows, check_surround, size_text
from taycell.errors import ToolError
from taycell.kit import DEVICES
from taycell.layout import GRID_NM

TAP_OF_POLARITY = {"n": "p", "p": "n"}
SHOWN_PAIRS = 6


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

    def fail_all(self, reason):
        self.centroid_reason = self.structure_reason = self.balance_reason = reason


def tap_kind(group):
    """The tap ring that a group needs: p for nfets and resistors on the substrate, n for pfets."""
    models = {model for model, *_ in group.sizes()}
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


def structure(group, record):
    """Rows, end dummies and tap ring of one group, or the rows and the dummies all round a capacitor array:
    (rows, dummies, what was checked, reasons)."""
    sizes = group.sizes()
    if len(sizes) != 1:
        listed = ", ".join(f"{model} {size_text(size)}" for model, *size in sizes)
        return 0, [], "-", [f"group {group.name} mixes unit sizes {listed}"]
    size = sizes[0]
    units = group.layout_units()
    chosen = {id(unit) for unit in units}
    others = [unit for unit in record.units.values()
              if id(unit) not in chosen and unit.unit.family == group.family]
    layout = record.layout

    if group.family == "cap":
        net = dummy_net(group, size[1:3], record.schematic)
        rows = check_rows(units, others, lambda unit: unit.unit.tied_to(net), size, db.Region(), layout.dbu_nm)
        report = check_surround(group.units, others, size, net, layout.dbu_nm)
        return rows.rows, report.dummies, "dummies all round", report.reasons + rows.reasons

    bodies = sorted({device.first.b for device in group.devices})
    if len(bodies) != 1:
        return 0, [], "-", [f"group {group.name} mixes body nets {', '.join(bodies)}"]
    kind = tap_kind(group)
    report = check_rows(units, others, lambda unit: unit.unit.tied_to(group.body), size, layout.taps[kind],
                        layout.dbu_nm)
    areas = db.Region()
    for unit in units + report.dummies:
        areas += unit.area
    signals = {net for unit in units for terminal, net in unit.unit.terminals().items() if terminal != "b"}
    reasons = report.reasons + check_ring(group.name, kind, group.body, areas, record, signals - {group.body})
    return report.rows, report.dummies, f"end dummies, {kind} ring", reasons


def compared_text(exchange, schematic):
    """The nets of one exchange for the table, with a long resistor string cut down to its ends."""
    pairs = [f"{flat_name(net)}/{flat_name(partner)}" for net, partner in exchange.nets(schematic)]
    if len(pairs) <= SHOWN_PAIRS:
        return ", ".join(pairs)
    return f"{pairs[0]}, {pairs[1]}, ..., {pairs[-1]} ({len(pairs)} pairs)"


def check_balance(record, result):
    """Wiring balance of every exchange of matched nets; a cell whose groups have no two equal devices has no
    paired nets, which passes."""
    try:
        exchanges = matched_exchanges(record.schematic)
        alone = unpaired_groups(record.schematic)
        shown = [compared_text(found, record.schematic) + found.joined_text() for found in exchanges]
        shown += [f"none in group {mark}" for mark in alone]
        result.balance_compared = ", ".join(shown)
        worst = worst_difference(record.schematic, record.extraction, record.extraction_path, exchanges)
    except (Failure, ToolError) as exc:
        result.balance_reason = str(exc)
        return
    if worst is None:
        result.balance_nets = "no paired nets"
        return
    result.balance = f"{worst.difference:.2f} fF"
    result.balance_percent = f"{worst.percent:.1f} %"
    result.balance_nets = worst.where()
    if not worst.passed():
        result.balance_reason = f"wiring differs: {worst.values()} (limit {worst.limit:.2f} fF)"


def check_centroid(groups, result):
    missing = [(group.name, count) for group in groups for count in group.missing]
    if missing:
        group, count = missing[0]
        more = f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""
        result.centroid_reason = f"in group {group} the layout wires {count}{more}"
        return
    try:
        worst = largest_spread({group.name: {name: [unit.place for unit in found]
                                             for name, found in group.units.items()} for group in groups})
    except Failure as exc:
        result.centroid_reason = str(exc)
        return
    result.centroid = f"{worst.distance:.1f} nm"
    if not worst.passed():
        result.centroid_reason = (f"centroids differ by {worst.distance:.1f} nm in group {worst.group} "
                                  f"({worst.first} and {worst.second}), more than the {GRID_NM} nm grid")


def check_structure(record, groups, result):
    rows, dummies, checked, reasons = 0, 0, [], []
    try:
        for group in groups:
            found_rows, found_dummies, found_checked, found_reasons = structure(group, record)
            rows += found_rows
            dummies += len(found_dummies)
            if found_checked not in checked:
                checked.append(found_checked)
            reasons += found_reasons
    except Failure as exc:
        reasons.append(str(exc))
    reasons += [f"the layout wires {count}" for count in record.unplaced]
    reasons += [f"the layout places {name}, which is no unit of the schematic" for name in record.strangers]
    result.rows, result.dummies = str(rows), str(dummies)
    result.checked = "; ".join(checked) or "-"
    if reasons:
        more = f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""
        result.structure_reason = reasons[0] + more


def check_cell(cell, folders):
    """One row of the three tables. An input that is missing, unreadable or garbled fails every column."""
    result = Result(cell)
    try:
        record = read_record(cell, folders)
        groups = matched_groups(record)
    except (Failure, ToolError, OSError, RuntimeError, UnicodeError) as exc:
        result.fail_all(str(exc))
        return result
    check_centroid(groups, result)
    check_structure(record, groups, result)
    check_balance(record, result)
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
