"""Worst figures over the outputs of a mirror bench run, from its log and compliance sweeps."""
import math
import re
import sys
from pathlib import Path

# the tests load these scripts by path, so the shared command line is found beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from post_run import RunError, figure_lines, main as run_main  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BAND = 0.01
HOLD_V = 2.5
KCL_BAND = 1e-3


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


def well_figure(values, outputs):
    """The well (or substrate) current in percent of the drain currents of every branch. The source and
    well meters must account for the drain currents, to within KCL_BAND of them."""
    names = ["iref_a", "is_a", "iwell_a"] + [f"iout{output}_a" for output in outputs]
    if missing := [name for name in names if name not in values]:
        raise RunError(f"the log lacks {missing[0]}")
    if bad := [name for name in names if not math.isfinite(values[name])]:
        raise RunError(f"{bad[0]} is not finite")
    drains = values["iref_a"] + sum(values[f"iout{output}_a"] for output in outputs)
    if not drains > 0:
        raise RunError(f"the drain currents add up to {drains:g} A, not a positive current")
    metered = values["is_a"] + values["iwell_a"]
    if abs(metered / drains - 1) > KCL_BAND:
        raise RunError(f"the source and well meters carry {metered:g} A but the drains {drains:g} A, "
                       f"so a current runs past the meters")
    return 100 * values["iwell_a"] / drains


def figures(folder):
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
    found["well_pct"] = well_figure(values, sorted(errors))
    return found


def main(argv=None):
    return run_main(__doc__, lambda folder: figure_lines(figures(folder)), argv)


if __name__ == "__main__":
    sys.exit(main())
