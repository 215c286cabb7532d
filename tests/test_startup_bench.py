import os
import re
import subprocess
import tomllib

import pytest

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SETTLED_IDD = 105e-6


def startup_rows(repo):
    config = tomllib.loads((repo / "signoff" / "postamp.toml").read_text())
    return {row["name"]: row for row in config["spec"] if row["name"].startswith("startup_")}


def run_bench(repo, cases, tmp_path, ramp=10e-6, ibias_first=1, t_live=1e-6, out_level=1, idd_level=1,
              offset=0.0):
    """The start-up deck as signoff runs it, at 5 V on the stand-in of the post amplifier. Returns its
    printed figures."""
    lines = (repo / "benches" / "postamp_startup.sp").read_text().rstrip().split("\n")
    assert lines[-1].strip().lower() == ".end"
    standin = cases / "startup_bench" / "postamp.spice"
    deck = [lines[0], ".param vdd=5", f".param t_live={t_live} out_level={out_level} idd_level={idd_level}",
            f".param offset={offset}"]
    deck += [re.sub(r"^\.param ramp=\S+ ibias_first=\S+", f".param ramp={ramp} ibias_first={ibias_first}", line)
             for line in lines[1:-1]]
    deck += [f".include {standin}", ".end"]
    (tmp_path / "bench.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}
    assert {"out_error_v", "idd_error_pct", "idd_settled_a"} <= set(figures), done.stdout
    return figures


def settle(repo):
    text = (repo / "benches" / "postamp_startup.sp").read_text()
    return float(re.search(rf"(?m)^\.param ramp=\S+ ibias_first=\S+ settle=({NUMBER})$", text)[1])


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def verdicts(repo, figures):
    rows = startup_rows(repo)
    return (holds(rows["startup_output"], figures["out_error_v"]),
            holds(rows["startup_supply"], figures["idd_error_pct"]))


def test_rows_read_the_bench_at_every_ramp_case(repo):
    assert settle(repo) == 20e-6
    rows = startup_rows(repo)
    assert sorted(rows) == ["startup_output", "startup_supply"]
    for row in rows.values():
        assert row["figure"] in ("startup.out_error_v", "startup.idd_error_pct")
        assert row["at"] == {"ramp": [10e-6, 1e-3], "ibias_first": [1, 0]}
    assert rows["startup_output"]["max"] == 0.01 and rows["startup_supply"]["max"] == 10


@pytest.mark.parametrize("ramp, ibias_first", [(10e-6, 1), (10e-6, 0), (1e-3, 1), (1e-3, 0)])
def test_a_live_follower_passes(repo, cases, tmp_path, ramp, ibias_first):
    figures = run_bench(repo, cases, tmp_path, ramp=ramp, ibias_first=ibias_first)
    assert figures["idd_settled_a"] == pytest.approx(SETTLED_IDD, rel=1e-6)
    assert figures["out_error_v"] == pytest.approx(0, abs=1e-9)
    assert verdicts(repo, figures) == (True, True)


# live in the operating point and dead in the transient: the settled value comes from the operating point,
# so a bench that never leaves zero reads 2.5 V and 95 % off
def test_a_follower_that_never_starts_fails_both_rows(repo, cases, tmp_path):
    figures = run_bench(repo, cases, tmp_path, out_level=0, idd_level=0)
    assert figures["out_error_v"] == pytest.approx(2.5, rel=1e-6)
    assert figures["idd_error_pct"] == pytest.approx(100 * (1 - 5e-6 / SETTLED_IDD), rel=1e-6)
    assert verdicts(repo, figures) == (False, False)


@pytest.mark.parametrize("ibias_first", [1, 0])
@pytest.mark.parametrize("late, passes", [(-5e-6, True), (1e-6, False)])
def test_a_late_start_fails_only_past_the_check(repo, cases, tmp_path, ibias_first, late, passes):
    # the check is a settling time after the later of VDD and IBIAS: 6 us plus the ramp, or the ramp plus 7 us
    ready = 10e-6 + (6e-6 if ibias_first else 7e-6)
    figures = run_bench(repo, cases, tmp_path, ibias_first=ibias_first, t_live=ready + settle(repo) + late)
    assert verdicts(repo, figures) == (passes, passes)


@pytest.mark.parametrize("offset, passes", [(9e-3, True), (11e-3, False), (-9e-3, True), (-11e-3, False)])
def test_output_just_inside_and_past_the_limit(repo, cases, tmp_path, offset, passes):
    figures = run_bench(repo, cases, tmp_path, offset=offset)
    assert figures["out_error_v"] == pytest.approx(abs(offset), rel=1e-6)
    assert verdicts(repo, figures)[0] == passes


# the stand-in draws 100 uA at idd_level 1 and the bias source 5 uA
@pytest.mark.parametrize("off_pct, passes", [(9, True), (11, False), (-9, True), (-11, False)])
def test_supply_just_inside_and_past_the_limit(repo, cases, tmp_path, off_pct, passes):
    level = (SETTLED_IDD * (1 + off_pct / 100) - 5e-6) / 100e-6
    figures = run_bench(repo, cases, tmp_path, idd_level=level)
    assert figures["idd_error_pct"] == pytest.approx(abs(off_pct), rel=1e-4)
    assert verdicts(repo, figures)[1] == passes
