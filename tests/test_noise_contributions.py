import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "benches" / "noise_contributions.py"
spec = importlib.util.spec_from_file_location("noise_contributions", SCRIPT)
noise_contributions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_contributions)
RunError = noise_contributions.RunError

SINK = "onoise.m.xdut.xbot.xmm0_1.msky130_fd_pr__nfet_g5v0d10v5"
PAIR = "onoise.m.xdut.xpp.xm1_1.msky130_fd_pr__pfet_g5v0d10v5"


@pytest.fixture()
def case(cases):
    return lambda name: cases / "noise_contributions" / f"{name}.raw"


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *(str(arg) for arg in args)], cwd=REPO, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)


def run_folder(tmp_path, source):
    (tmp_path / noise_contributions.RAW).write_text(Path(source).read_text())
    return tmp_path


def values(**changes):
    found = {"frequency": 1e3, "inoise_spectrum": 1e-15, SINK: 1e-15, SINK + ".1overf": 0.8e-15,
             SINK + ".id": 0.2e-15, PAIR: 1e-15, PAIR + ".1overf": 0.9e-15, PAIR + ".id": 0.1e-15,
             "onoise_spectrum": 2e-15}
    found.update(changes)
    return found


# a clean run

def test_devices_are_referred_to_the_input_and_their_units_summed(case):
    found = noise_contributions.by_device(noise_contributions.contributions(noise_contributions.read_raw(
        case("clean"))))
    assert [name for name, _ in found] == ["xbot.xmm0", "xpp.xm1", "rload"]
    sink = found[0][1]
    assert sink["units"] == 2
    assert sink["total"] == pytest.approx(1e-15)
    assert sink["flicker"] == pytest.approx(0.75e-15)
    assert sink["white"] == pytest.approx(0.25e-15)
    assert found[2][1]["white"] == pytest.approx(0.025e-15) and found[2][1]["flicker"] == 0


def test_script_lists_the_devices_and_prints_no_figure(case, tmp_path):
    done = run_script(run_folder(tmp_path, case("clean")))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("input-referred noise at 1000 Hz: 3.571e-08 V/rtHz")
    assert lines[2].split()[:4] == ["xbot.xmm0", "2", "1e-15", "78.43%"]
    assert "=" not in done.stdout


def test_script_reads_the_run_folder_from_the_environment(case, tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(run_folder(tmp_path, case("clean"))))
    assert run_script(env=env).returncode == 0


def test_script_without_a_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = run_script(env=env)
    assert done.returncode == 2 and "SIGNOFF_DIR is not set" in done.stderr


# largest first, in either order

def test_larger_device_is_listed_first_in_either_order():
    small, large = {"total": 1.0, "flicker": 1.0, "white": 0.0}, {"total": 2.0, "flicker": 2.0, "white": 0.0}
    assert [name for name, _ in noise_contributions.by_device({"a_1": small, "b_1": large})] == ["b", "a"]
    assert [name for name, _ in noise_contributions.by_device({"b_1": large, "a_1": small})] == ["b", "a"]
    assert [name for name, _ in noise_contributions.by_device({"b_1": small, "a_1": small})] == ["a", "b"]


# sources the kit gets wrong

def test_a_negative_thermal_source_fails(case, tmp_path):
    with pytest.raises(RunError, match=r"1 noise sources are negative, the most negative "
                                       r"onoise.m.xdut.xbot.xmm0_2.msky130_fd_pr__nfet_g5v0d10v5.id at -3e-16"):
        noise_contributions.contributions(noise_contributions.read_raw(case("negative")))
    done = run_script(run_folder(tmp_path, case("negative")))
    assert done.returncode == 2 and "fully-on nfet_g5v0d10v5" in done.stderr


def test_the_most_negative_source_is_named_in_either_order():
    first = values(**{SINK + ".id": -0.1e-15, PAIR + ".id": -0.2e-15})
    second = dict(reversed(list(first.items())))
    for found in (first, second):
        with pytest.raises(RunError, match=rf"2 noise sources are negative, the most negative {PAIR}.id at -2e-16"):
            noise_contributions.contributions(found)


def test_a_source_just_below_zero_fails_and_zero_passes():
    with pytest.raises(RunError, match="negative"):
        noise_contributions.contributions(values(**{SINK + ".id": -1e-40}))
    noise_contributions.contributions(values(**{SINK + ".id": 0.0, SINK: 0.8e-15, "onoise_spectrum": 1.8e-15}))


def test_a_source_that_is_not_a_number_fails(case):
    with pytest.raises(RunError, match=rf"1 noise sources are not finite, the first {PAIR}.1overf"):
        noise_contributions.contributions(noise_contributions.read_raw(case("nan")))


# the devices must make up the total

def test_a_missing_device_fails(case):
    with pytest.raises(RunError, match="the devices add up to 4.1e-15 V.2/Hz but onoise_spectrum is 5.1e-15"):
        noise_contributions.contributions(noise_contributions.read_raw(case("missing_device")))


def test_total_just_inside_and_just_past_the_band():
    band = noise_contributions.SUM_BAND
    noise_contributions.contributions(values(onoise_spectrum=2e-15 * (1 + 0.5 * band)))
    with pytest.raises(RunError, match="add up to"):
        noise_contributions.contributions(values(onoise_spectrum=2e-15 * (1 + 2 * band)))


def test_a_run_without_device_contributions_fails():
    with pytest.raises(RunError, match="summary argument"):
        noise_contributions.contributions({"frequency": 1e3, "inoise_spectrum": 1e-15, "onoise_spectrum": 1e-15})


@pytest.mark.parametrize("name, value", [("inoise_spectrum", 0.0), ("onoise_spectrum", float("nan")),
                                         ("inoise_spectrum", None)])
def test_a_missing_or_bad_spectrum_fails(name, value):
    found = values()
    if value is None:
        del found[name]
    else:
        found[name] = value
    with pytest.raises(RunError, match=name):
        noise_contributions.contributions(found)


# garbled files

@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 1", "No. Points: 2", "2 points, expected one"),
    ("No. Variables: 15", "No. Variables: 16", "15 variables listed, the header says 16"),
    ("\t5\tonoise.m.xdut.xbot.xmm0_2", "\t6\tonoise.m.xdut.xbot.xmm0_2", "variable line 5"),
    ("\t1.000000000000000e-16\n\t0.0", "\t1.0.0e-16\n\t0.0", "value '1.0.0e-16' is not a number"),
    ("\t5.100000000000000e-15\n", "\n", "found 15 words"),
    ("Values:\n", "Numbers:\n", "not an ngspice ASCII raw file"),
    ("onoise.m.xdut.xpp.xm1_1.msky130_fd_pr__pfet_g5v0d10v5.id", "onoise.m.xdut.xpp.xm1_1.msky130_fd_pr__pfet_g5v0d10v5",
     "listed twice"),
])
def test_garbled_raw_files_fail(case, tmp_path, old, new, message):
    text = case("clean").read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RunError, match=message):
        noise_contributions.read_raw(path)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(RunError, match="cannot read"):
        noise_contributions.read_raw(tmp_path / "none.raw")
    (tmp_path / "latin1.raw").write_bytes("Title: r\xe9sistance\n".encode("latin-1"))
    with pytest.raises(RunError, match="cannot read"):
        noise_contributions.read_raw(tmp_path / "latin1.raw")
    done = run_script(tmp_path)
    assert done.returncode == 2 and "cannot read" in done.stderr
