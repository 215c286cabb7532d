"""Gm variation over the input common mode and the current switch's hand-over, from an icmr bench run."""
import math
import re
import sys
from pathlib import Path

# the tests load these scripts by path, so the shared command line is found beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from post_run import RunError, figure_lines, main as run_main  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VCM_LOW_V = 0.0
VCM_HIGH_V = 5.0
UGF_STEP_V = 0.25
STEP_BAND_V = 1e-6
OUT_BAND_V = 0.01


def read_table(path, columns):
    """[(vcm, value, out_error)] in file order, from ngspice's wrdata with a header of the column names."""
    try:
        lines = Path(path).read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None
    if not lines[0].strip():
        raise RunError(f"{path}: empty")
    if lines[0].split() != columns:
        raise RunError(f"{path}:1: expected the columns {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise RunError(f"{path}:{number}: expected {len(columns)} numbers")
        row = tuple(float(word) for word in words)
        if not all(math.isfinite(value) for value in row):
            raise RunError(f"{path}:{number}: not finite")
        rows.append(row)
    if len(rows) < 2:
        raise RunError(f"{path}: fewer than two points")
    return rows


def check_grid(rows, path, step=None):
    """The common modes must rise from VCM_LOW_V to VCM_HIGH_V in equal steps, of step where it is given."""
    vcms = [row[0] for row in rows]
    if step is None:
        step = vcms[1] - vcms[0]
    for low, high in zip(vcms, vcms[1:]):
        if high <= low:
            raise RunError(f"{path}: the common mode does not rise from {low:g} V to {high:g} V")
        if abs(high - low - step) > STEP_BAND_V:
            raise RunError(f"{path}: a step of {high - low:g} V from {low:g} V, where the sweep steps by {step:g} V")
    if abs(vcms[0] - VCM_LOW_V) > STEP_BAND_V or abs(vcms[-1] - VCM_HIGH_V) > STEP_BAND_V:
        raise RunError(f"{path}: the sweep runs from {vcms[0]:g} V to {vcms[-1]:g} V, "
                       f"not from {VCM_LOW_V:g} V to {VCM_HIGH_V:g} V")


def check_output_held(rows, path):
    for vcm, _, out_error in rows:
        if abs(out_error) > OUT_BAND_V:
            raise RunError(f"{path}: OUT is {out_error:g} V from mid-supply at {vcm:g} V, "
                           f"more than {OUT_BAND_V:g} V, so the servo lost the output")


def least(points):
    """(vcm, value) of the smallest value; the lower common mode wins a tie."""
    return min(sorted(points), key=lambda point: point[1])


def greatest(points):
    """(vcm, value) of the largest value; the lower common mode wins a tie."""
    return max(sorted(points), key=lambda point: point[1])


def ugf_figures(rows):
    points = [(vcm, ugf) for vcm, ugf, _ in rows]
    if bad := [vcm for vcm, ugf in points if not ugf > 0]:
        raise RunError(f"the unity-gain frequency at {bad[0]:g} V is not a positive frequency")
    low_vcm, low = least(points)
    high_vcm, high = greatest(points)
    return {"gm_variation_pct": 100 * (high - low) / high, "ugf_max_hz": high, "ugf_max_vcm_v": high_vcm,
            "ugf_min_hz": low, "ugf_min_vcm_v": low_vcm}


def switch_point(rows):
    """The common mode at which the switch first carries half its current at the top of the sweep,
    walking up and interpolating between the two points around the crossing."""
    points = [(vcm, current) for vcm, current, _ in rows]
    top = points[-1][1]
    if not top > 0:
        raise RunError(f"the switch carries {top:g} A at {points[-1][0]:g} V, not a positive current, "
                       f"so it never takes the tail")
    half = top / 2
    if points[0][1] >= half:
        raise RunError(f"the switch carries half its current already at {points[0][0]:g} V")
    # the top point reaches half of itself, so a crossing is always found
    above = next(index for index, (_, current) in enumerate(points) if current >= half)
    (low_vcm, low), (high_vcm, high) = points[above - 1], points[above]
    return low_vcm + (half - low) / (high - low) * (high_vcm - low_vcm)


def figures(folder):
    folder = Path(folder)
    ugf_path = folder / "ugf.txt"
    switch_path = folder / "switch.txt"
    ugf_rows = read_table(ugf_path, ["vcm_v", "ugf_hz", "out_error_v"])
    switch_rows = read_table(switch_path, ["vcm_v", "iswitch_a", "out_error_v"])
    check_grid(ugf_rows, ugf_path, UGF_STEP_V)
    check_grid(switch_rows, switch_path)
    check_output_held(ugf_rows, ugf_path)
    check_output_held(switch_rows, switch_path)
    return ugf_figures(ugf_rows) | {"switch_vcm_v": switch_point(switch_rows)}


def main(argv=None):
    return run_main(__doc__, lambda folder: figure_lines(figures(folder)), argv)


if __name__ == "__main__":
    sys.exit(main())
