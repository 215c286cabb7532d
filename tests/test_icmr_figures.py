import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "benches" / "postamp_icmr_figures.py"
spec = importlib.util.spec_from_file_location("postamp_icmr_figures", SCRIPT)
icmr_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(icmr_figures)
RunError = icmr_figures.RunError

UGF_COLUMNS = ["vcm_v", "ugf_hz", "out_error_v"]
SWITCH_COLUMNS = ["vcm_v", "iswitch_a", "out_error_v"]


@pytest.fixture()
def runs(cases, tmp_path):
    """A run folder made of largest_first with the files of the named case laid over it, because a bad
    case differs from it in one file."""
    def copy(case):
        folder = tmp_path / case
        shutil.copytree(cases / "icmr_figures" / "largest_first", folder)
        shutil.copytree(cases / "icmr_figures" / case, folder, dirs_exist_ok=True)
        return folder
    return copy


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *(str(arg) for arg in args)], cwd=REPO, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)


def sweep(values, step=0.25, out_error=0.0):
    """Rows of a sweep from 0 V in equal steps."""
    return [(index * step, value, out_error) for index, value in enumerate(values)]


def ugf_rows(high_first):
    """21 unity-gain frequencies whose largest comes first or last and whose smallest lies between."""
    values = [2.6e6] * 21
    values[10] = 2.2e6
    values[0 if high_first else 20] = 3.0e6
    return sweep(values)


# figures of a whole run folder

def test_largest_first(runs):
    found = icmr_figures.figures(runs("largest_first"))

    assert found["gm_variation_pct"] == pytest.approx(100 * (3.0 - 2.61) / 3.0)
    assert (found["ugf_max_vcm_v"], found["ugf_max_hz"]) == (0.0, 3.0e6)
    assert (found["ugf_min_vcm_v"], found["ugf_min_hz"]) == (3.5, 2.61e6)
    assert found["switch_vcm_v"] == pytest.approx(3.5 + 0.25 * (5e-6 - 1e-6) / (6e-6 - 1e-6))


def test_largest_last_and_the_first_crossing(runs):
    # the switch current passes half at 3.0 V, falls back under it at 3.25 V and rises again
    found = icmr_figures.figures(runs("largest_last"))

    assert found["gm_variation_pct"] == pytest.approx(100 * (3.0 - 2.58) / 3.0)
    assert (found["ugf_max_vcm_v"], found["ugf_max_hz"]) == (5.0, 3.0e6)
    assert (found["ugf_min_vcm_v"], found["ugf_min_hz"]) == (3.5, 2.58e6)
    assert found["switch_vcm_v"] == pytest.approx(2.75 + 0.25 * (5e-6 - 2e-6) / (6e-6 - 2e-6))


def test_command_prints_figures(runs):
    result = run_script(runs("largest_first"))

    assert result.returncode == 0, result.stderr
    assert result.stdout == ("gm_variation_pct = 13\n"
                             "ugf_max_hz = 3000000\n"
                             "ugf_max_vcm_v = 0\n"
                             "ugf_min_hz = 2610000\n"
                             "ugf_min_vcm_v = 3.5\n"
                             "switch_vcm_v = 3.7\n")


def test_command_reads_the_run_folder_from_signoff(runs):
    env = dict(os.environ, SIGNOFF_DIR=str(runs("largest_last")))
    result = run_script(env=env)

    assert result.returncode == 0, result.stderr
    assert "gm_variation_pct = 14\n" in result.stdout
    assert "switch_vcm_v = 2.9375\n" in result.stdout


# gm variation

@pytest.mark.parametrize("high_first", [True, False])
def test_largest_and_smallest_in_either_order(high_first):
    found = icmr_figures.ugf_figures(ugf_rows(high_first))

    assert found["ugf_max_hz"] == 3.0e6
    assert found["ugf_max_vcm_v"] == (0.0 if high_first else 5.0)
    assert (found["ugf_min_vcm_v"], found["ugf_min_hz"]) == (2.5, 2.2e6)
    assert found["gm_variation_pct"] == pytest.approx(100 * 0.8 / 3.0)


def test_least_and_greatest_in_both_orders():
    assert icmr_figures.least([(0.0, 2.0), (0.25, 1.9)]) == (0.25, 1.9)
    assert icmr_figures.least([(0.0, 1.9), (0.25, 2.0)]) == (0.0, 1.9)
    assert icmr_figures.greatest([(0.0, 2.0), (0.25, 2.1)]) == (0.25, 2.1)
    assert icmr_figures.greatest([(0.0, 2.1), (0.25, 2.0)]) == (0.0, 2.1)


def test_a_tie_goes_to_the_lower_common_mode():
    assert icmr_figures.least([(0.5, 1.0), (0.25, 1.0)]) == (0.25, 1.0)
    assert icmr_figures.greatest([(0.5, 2.0), (0.25, 2.0)]) == (0.25, 2.0)


def gm_variation_row():
    limits = tomllib.loads((REPO / "signoff" / "postamp.limits.toml").read_text())
    return next(row for row in limits["spec"] if row["name"] == "gm_variation")


@pytest.mark.parametrize("variation_pct, passes", [(14.99, True), (15.01, False)])
def test_gm_variation_just_inside_and_just_past_its_limit(variation_pct, passes):
    row = gm_variation_row()
    values = [3.0e6] * 21
    values[14] = 3.0e6 * (1 - variation_pct / 100)
    figure = icmr_figures.ugf_figures(sweep(values))["gm_variation_pct"]

    assert row["figure"] == "icmr.gm_variation_pct"
    assert row["max"] == 15
    assert figure == pytest.approx(variation_pct)
    assert (figure <= row["max"]) == passes


def test_flat_ugf_has_no_variation():
    assert icmr_figures.ugf_figures(sweep([2.5e6] * 21))["gm_variation_pct"] == 0


@pytest.mark.parametrize("bad", [0.0, -1e6])
def test_ugf_that_is_not_a_frequency_fails(bad):
    values = [2.5e6] * 21
    values[7] = bad
    with pytest.raises(RunError, match="at 1.75 V is not a positive frequency"):
        icmr_figures.ugf_figures(sweep(values))


# switch point

def test_switch_point_interpolates_between_the_points_around_half():
    rows = sweep([0.0, 1e-6, 3e-6, 9e-6, 10e-6])

    assert icmr_figures.switch_point(rows) == pytest.approx(0.5 + 0.25 * 2 / 6)


def test_switch_point_on_a_point_at_exactly_half():
    # exactly half counts as reached, so the crossing lies on that point
    rows = sweep([0.0, 1e-6, 5e-6, 9e-6, 10e-6])

    assert icmr_figures.switch_point(rows) == pytest.approx(0.5)


def test_switch_point_just_under_half_moves_on():
    rows = sweep([0.0, 1e-6, 4.999e-6, 9e-6, 10e-6])

    assert icmr_figures.switch_point(rows) == pytest.approx(0.5 + 0.25 * 0.001 / 4.001)


def test_switch_point_reads_half_of_the_top_not_of_the_peak():
    # the half is taken of the current at the top of the sweep, not of the peak
    rows = sweep([0.0, 2e-6, 12e-6, 10e-6, 8e-6])

    assert icmr_figures.switch_point(rows) == pytest.approx(0.25 + 0.25 * 2 / 10)


def test_switch_point_just_inside_the_bottom_of_the_sweep():
    rows = sweep([4.99e-6, 10e-6, 10e-6])

    assert icmr_figures.switch_point(rows) == pytest.approx(0.25 * 0.01 / 5.01)


@pytest.mark.parametrize("currents, says", [
    ([5e-6, 8e-6, 10e-6], "half its current already at 0 V"),
    ([6e-6, 8e-6, 10e-6], "half its current already at 0 V"),
    ([0.0, 0.0, 0.0], "carries 0 A at 0.5 V, not a positive current"),
    ([0.0, 1e-6, -2e-6], "carries -2e-06 A at 0.5 V, not a positive current"),
])
def test_bad_switch_fails(currents, says):
    with pytest.raises(RunError, match=says):
        icmr_figures.switch_point(sweep(currents))


# sweeps

def test_sweep_on_its_grid_passes():
    icmr_figures.check_grid(sweep([1.0] * 21), "ugf.txt", 0.25)
    icmr_figures.check_grid(sweep([1.0] * 501, step=0.01), "switch.txt")


@pytest.mark.parametrize("vcms, step, says", [
    ([0.0, 0.25, 0.25, 0.5], None, "does not rise from 0.25 V to 0.25 V"),
    ([0.0, 0.25, 0.2, 0.45], None, "does not rise from 0.25 V to 0.2 V"),
    ([5.0, 2.5, 0.0], None, "does not rise from 5 V to 2.5 V"),
    ([0.0, 0.25, 0.75, 1.0], None, "a step of 0.5 V from 0.25 V"),
    ([0.0, 2.5, 5.0], 0.25, "a step of 2.5 V from 0 V"),
    ([0.0, 1.0, 2.0, 3.0, 4.0], None, "runs from 0 V to 4 V, not from 0 V to 5 V"),
    ([1.0, 2.0, 3.0, 4.0, 5.0], None, "runs from 1 V to 5 V"),
])
def test_bad_sweep_fails(vcms, step, says):
    rows = [(vcm, 1.0, 0.0) for vcm in vcms]
    with pytest.raises(RunError, match=says):
        icmr_figures.check_grid(rows, "sweep.txt", step)


@pytest.mark.parametrize("out_error", [0.0099, -0.0099])
def test_output_just_inside_its_band_passes(out_error):
    icmr_figures.check_output_held(sweep([1.0] * 21, out_error=out_error), "ugf.txt")


@pytest.mark.parametrize("out_error", [0.0101, -0.0101])
def test_output_just_past_its_band_fails(out_error):
    with pytest.raises(RunError, match="servo lost the output"):
        icmr_figures.check_output_held(sweep([1.0] * 21, out_error=out_error), "ugf.txt")


# files

@pytest.mark.parametrize("case, says", [
    ("empty_switch", "switch.txt: empty"),
    ("header_only_ugf", "ugf.txt: fewer than two points"),
    ("garbled_ugf", "ugf.txt:12: expected 3 numbers"),
    ("wrong_columns_switch", "switch.txt:1: expected the columns vcm_v iswitch_a out_error_v"),
    ("infinite_switch", "switch.txt:20: not finite"),
    ("falling_switch", "switch.txt: the common mode does not rise from 5 V to 4.75 V"),
    ("gap_ugf", "ugf.txt: a step of 0.5 V from 2.25 V"),
    ("short_switch", "switch.txt: the sweep runs from 0 V to 4 V"),
    ("never_half", "the switch carries 0 A at 5 V, not a positive current"),
    ("lost_output", "ugf.txt: OUT is 0.0101 V from mid-supply at 1.25 V"),
    ("zero_ugf", "the unity-gain frequency at 5 V is not a positive frequency"),
])
def test_bad_run_fails(runs, case, says):
    result = run_script(runs(case))

    assert result.returncode == 2
    assert says in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["ugf.txt", "switch.txt"])
def test_missing_file_fails(runs, missing):
    folder = runs("largest_first")
    (folder / missing).unlink()
    result = run_script(folder)

    assert result.returncode == 2
    assert f"{missing}: cannot read" in result.stderr
    assert result.stdout == ""


def test_file_that_is_not_text_fails(runs):
    folder = runs("largest_first")
    (folder / "ugf.txt").write_bytes(b" vcm_v ugf_hz out_error_v\n 0.00 \xb5 0\n")

    with pytest.raises(RunError, match="ugf.txt: cannot read"):
        icmr_figures.figures(folder)


def test_no_folder_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_script(env=env)

    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr
