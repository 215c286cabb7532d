"""Worst figures over the outputs of a mirror bench run, from its log and compliance sweeps."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BAND = 0.01
HOLD_V = 2.5


class RunError(ValueError):
    pass


def printed(log):
    """The last value of every 'name = number' line."""
    values = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log):
        values[name.lower()] = float(value)
    return values


def per_output(values, pattern):
    """{output: value} of the names that match pattern, whose group is the output number."""
    found = {int(match[1]): value for name, value in values.items() if (match := re.fullmatch(pattern, name))}
    if not found:
        raise RunError(f"no figure {pattern} in the log")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise RunError(f"outputs {sorted(found)} of {pattern} are not numbered from 1")
    bad = [output for output, value in found.items() if not math.isfinite(value)]
    if bad:
        raise RunError(f"{pattern} of output {bad[0]} is not finite")
    return found


def worst_signed(errors):
    """(output, error) with the largest magnitude; the lower output wins a tie."""
    return max(sorted(errors.items()), key=lambda item: abs(item[1]))


def least(values):
    return min(sorted(values.items()), key=lambda item: item[1])


def greatest(values):
    return max(sorted(values.items()), key=lambda item: item[1])


def read_sweep(path):
    """[(headroom, current)] in sweep order, from ngspice's wrdata with one vector and a header."""
    try:
        lines = Path(path).read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None
    points = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise RunError(f"{path}:{number}: expected a voltage and a current")
        points.append((float(words[0]), float(words[1])))
    if len(points) < 2:
        raise RunError(f"{path}: fewer than two points")
    return points


def compliance(points):
    """The least headroom down to which the current stays within 1 % of its value at 2.5 V, walking down
    from 2.5 V and interpolating at the first point outside the band."""
    if abs(points[0][0] - HOLD_V) > 1e-6 or any(b[0] >= a[0] for a, b in zip(points, points[1:])):
        raise RunError(f"the sweep must start at {HOLD_V} V and fall")
    held = points[0][1]
    if not held > 0:
        raise RunError(f"the current at {HOLD_V} V is {held:g} A, not a positive current")
    inside = points[0]
    for point in points[1:]:
        off = abs(point[1] / held - 1)
        if off > BAND:
            inside_off = abs(inside[1] / held - 1)
            share = (BAND - inside_off) / (off - inside_off)
            return inside[0] + share * (point[0] - inside[0])
        inside = point
    raise RunError(f"the current stays within {100 * BAND:g} % down to {points[-1][0]:g} V, so the sweep never found the edge")


def show_table(log, quantity):
    """{instance path: value} from the blocks that 'show m : ...' prints, keyed by the path before ':model'."""
    found = {}
    blocks = re.findall(r"(?m)^\s*device\s+(.*)\n\s*model\s+(.*)\n((?:\s*\w+\s+.*\n)*)", log)
    for _, models, rows in blocks:
        paths = [word.split(":")[0] for word in models.split()]
        if not all(":" in word for word in models.split()):
            raise RunError(f"a model column of 'show' is cut short: {models.strip()}")
        for row in rows.split("\n"):
            words = row.split()
            if words and words[0] == quantity:
                if len(words) - 1 != len(paths):
                    raise RunError(f"'show' row {quantity} has {len(words) - 1} values for {len(paths)} devices")
                found.update((path.lower(), float(word)) for path, word in zip(paths, words[1:]))
    if not found:
        raise RunError(f"no '{quantity}' of any device in the log")
    return found


def devices(netlist, cell):
    """{instance: (net, net)} of the source and drain of every device of the cell's subcircuit."""
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise RunError(f"no subcircuit {cell} in the netlist")
    found = {}
    for line in body[2].split("\n"):
        words = line.split()
        if words and words[0][0].lower() in "xm" and len(words) >= 5:
            found[words[0].lower()] = (words[1], words[3])
    if not found:
        raise RunError(f"the subcircuit {cell} has no devices")
    return found


def branches(nets, outputs):
    """{output: instances} of each branch, the reference as 0, found from the cascodes on IREF and OUTk
    and the mirror units on the cascodes' other net, whatever the extraction calls that net."""
    ends = {"IREF": 0} | {f"OUT{output}": output for output in outputs}
    found, inner = {}, {}
    for name, pair in nets.items():
        hits = [net for net in pair if net.upper() in ends]
        if hits:
            branch = ends[hits[0].upper()]
            found.setdefault(branch, set()).add(name)
            inner[[net for net in pair if net != hits[0]][0].upper()] = branch
    for name, pair in nets.items():
        for net in pair:
            if net.upper() in inner and net.upper() not in ends:
                found[inner[net.upper()]].add(name)
    if sorted(found) != [0, *outputs]:
        raise RunError(f"branches {sorted(found)} found, not the reference and outputs {list(outputs)}")
    return found


def well_figures(log, netlist, cell, instance, currents):
    """Well current of the cell, channel current of each output and the well current in percent of
    the drain currents. currents holds the metered drain current of each branch, the reference as 0."""
    isub = show_table(log, "isub")
    nets = devices(netlist, cell)
    groups = branches(nets, [output for output in currents if output])
    prefix = instance.lower() + "."
    mine = {path[len(prefix):]: value for path, value in isub.items() if path.startswith(prefix)}
    if missing := [name for name in nets if name not in mine]:
        raise RunError(f"'show' gave no isub for {missing[0]} of {cell}")
    figures = {"iwell_a": sum(mine[name] for name in nets)}
    for output, names in sorted(groups.items()):
        if output:
            figures[f"ich{output}_a"] = currents[output] - sum(mine[name] for name in names)
    figures["well_pct"] = 100 * figures["iwell_a"] / sum(currents.values())
    return figures


def figures(folder, well=None):
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{folder}/run.log: cannot read ({error})") from None
    values = printed(log)
    errors = per_output(values, r"ratio_err(\d+)_pct")
    routs = per_output(values, r"rout(\d+)_ohm")
    if sorted(routs) != sorted(errors):
        raise RunError(f"rout of outputs {sorted(routs)} but ratio errors of {sorted(errors)}")
    edges = {output: compliance(read_sweep(folder / f"compliance{output}.txt")) for output in errors}
    found = {"ratio_err_pct": worst_signed(errors)[1], "rout_ohm": least(routs)[1], "compliance_v": greatest(edges)[1]}
    found |= {f"compliance{output}_v": edge for output, edge in sorted(edges.items())}
    if well:
        cell, instance = well
        try:
            netlist = (folder / "cells.spice").read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise RunError(f"{folder}/cells.spice: cannot read ({error})") from None
        currents = {0: values.get("iref_a")} | {output: values.get(f"iout{output}_a") for output in errors}
        if any(value is None for value in currents.values()):
            raise RunError("the log lacks iref_a or an iout*_a")
        found |= well_figures(log, netlist, cell, instance, currents)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    parser.add_argument("--well", nargs=2, metavar=("CELL", "INSTANCE"),
                        help="meter the well current of CELL, instantiated as INSTANCE")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = figures(args.folder, args.well)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
