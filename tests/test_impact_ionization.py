import importlib.util
import re
import subprocess
import sys

import pytest

from conftest import REPO

SCRIPT = REPO / "studies" / "impact_ionization.py"
spec = importlib.util.spec_from_file_location("impact_ionization", SCRIPT)
impact_ionization = importlib.util.module_from_spec(spec)
spec.loader.exec_module(impact_ionization)
StudyError = impact_ionization.StudyError


@pytest.fixture()
def case(cases):
    return lambda name: (cases / "impact_ionization" / name).read_text()


def test_every_alpha_of_every_bin_is_zero(case):
    copy = impact_ionization.without_impact_ionization(case("models.spice"))

    alphas = re.findall(r"\b([lwp]?alpha[01]) = (\S+)", copy)
    assert sorted(name for name, _ in alphas) == ["alpha0", "alpha0", "alpha1", "alpha1", "lalpha0",
                                                  "palpha0", "walpha0"]
    assert all(value == "0" for _, value in alphas)
    assert copy.count("beta0 = 36.96") == 1 and copy.count("beta0 = 37.72") == 1
    assert copy.startswith(".subckt  nfet_g5v0d10v5_no_ii ")
    assert copy.rstrip().endswith(".ends sky130_fd_pr__nfet_g5v0d10v5")
    assert "pfet" not in copy and "phv_model" not in copy


@pytest.mark.parametrize("name, message", [("no_alpha.spice", "sets no alpha0"), ("no_ends.spice", "no .ends")])
def test_a_model_that_cannot_be_changed_fails(case, name, message):
    with pytest.raises(StudyError, match=message):
        impact_ionization.without_impact_ionization(case(name))


def test_models_without_the_device_fail(case):
    pfet_only = case("models.spice").split(".subckt  sky130_fd_pr__nfet")[0]
    with pytest.raises(StudyError, match="no subcircuit"):
        impact_ionization.without_impact_ionization(pfet_only)


def test_only_the_named_units_of_postamp_are_swapped(case):
    lines = impact_ionization.swap_devices(case("cells.spice"), ["xma2"]).split("\n")

    swapped = [line.split()[0] for line in lines if "nfet_g5v0d10v5_no_ii" in line]
    assert swapped == ["XMA2_1", "XMA2_2"]
    assert sum("XMA21_1" in line and "sky130_fd_pr__nfet_g5v0d10v5" in line for line in lines) == 1
    assert "XMA2_1 D1 S S VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=1 m=1" in lines


@pytest.mark.parametrize("device, message", [("XMA3", "no units of XMA3"), ("XMA1", "XMA1_1 is not a")])
def test_a_device_that_cannot_be_swapped_fails(case, device, message):
    with pytest.raises(StudyError, match=message):
        impact_ionization.swap_devices(case("cells.spice"), ["XMA2", device])


@pytest.mark.parametrize("includes", [0, 2])
def test_a_deck_without_exactly_one_fet_model_file_fails(includes):
    deck = "* run\n" + ".include /kit/continuous/models_fet.spice\n" * includes
    with pytest.raises(StudyError, match=f"includes {includes} FET model files"):
        impact_ionization.models_file(deck)


@pytest.mark.parametrize("control", ["op\nlet lost_v = v(nowhere)\nprint lost_v", "op\nprint @r1[nothing]",
                                     "tran 1u 10u\nmeas tran never_s when v(a)=5"])
def test_a_failing_deck_fails(tmp_path, control):
    (tmp_path / "run.sp").write_text(f"* broken\nV1 a 0 1\nR1 a 0 1k\n.control\n{control}\n.endc\n.end\n")
    with pytest.raises(StudyError, match="ngspice failed"):
        impact_ionization.run(tmp_path)


def test_a_deck_that_prints_nothing_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(StudyError, match="no figures"):
        impact_ionization.run(tmp_path)


def test_figures_of_a_good_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
                                     "let half_v = v(b)\nprint half_v\n.endc\n.end\n")
    assert impact_ionization.run(tmp_path) == {"half_v": pytest.approx(1.5)}


def test_a_missing_run_folder_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none"), str(tmp_path / "out"), "XMA2"],
                          cwd=REPO, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "cannot read the run" in done.stderr
