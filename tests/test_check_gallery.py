import sys
import shutil
import subprocess

import pytest

CELL = "tc_pair_n2"


def test_pair_built_afresh_passes(taycell, repo, tmp_path, gallery_views, xschem_home):
    folders = {"gds": tmp_path / "gds", "extracted": tmp_path / "extracted", "views": gallery_views,
               "spice": tmp_path / "spice"}
    for command, out in (("gds", folders["gds"]), ("netlist", folders["spice"])):
        done = taycell(command, CELL, "--views", gallery_views, "--out", out, "--build", tmp_path / "build")
        assert done.returncode == 0, done.stderr

    # the gallery configuration reads build/, so Magic's extraction runs from a copy that reads our GDS
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH, and Magic's extraction needs it")
    config = tmp_path / "primitives.toml"
    config.write_text(f'include = "{repo / "signoff" / "primitives.limits.toml"}"\n\n[library]\n'
                      f'cells = ["{CELL}"]\nlayout = "{folders["gds"]}/{{cell}}.gds"\n'
                      f'schematic = "{folders["spice"]}/{{cell}}.spice"\n')
    done = subprocess.run([signoff, "extract", str(config), CELL, "--to", str(folders["extracted"]),
                           "--out", str(tmp_path / "signoff")], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr

    options = [option for name, path in folders.items() for option in (f"--{name}", path)]
    done = taycell("check", CELL, *options)

    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line.startswith(CELL + " ")]
    assert rows[:2] == [[CELL, "0.0", "nm", "pass"], [CELL, "2", "4", "end", "dummies,", "p", "ring", "pass"]]
    assert len(rows) == 3 and rows[2][-1] == "pass"


def build_and_check(repo, root, patch=None):
    """Build tc_pair_n2 from a copy of the package, with `patch` applied, extract it with signoff and
    check it; returns the finished check command."""
    project = root / "project"
    shutil.copytree(repo / "taycell", project / "taycell", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(repo / "gallery.toml", project)
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr

    def taycell(*args):
        done = subprocess.run([sys.executable, "-m", "taycell", *(str(arg) for arg in args)], cwd=project,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
        assert done.returncode in (0, 1), done.stdout + done.stderr
        return done

    folders = {"gds": root / "gds", "extracted": root / "extracted", "views": root / "views", "spice": root / "spice"}
    taycell("views", "gallery.toml", "--out", folders["views"], "--build", root / "build")
    for command, out in (("gds", folders["gds"]), ("netlist", folders["spice"])):
        taycell(command, CELL, "--views", folders["views"], "--out", out, "--build", root / "build")
    extract(repo, root, folders)
    return taycell("check", CELL, *[option for name, path in folders.items() for option in (f"--{name}", path)])


def extract(repo, root, folders):
    """Magic's extraction through signoff, from a configuration that reads the GDS and netlist of `folders`;
    signoff extract runs the layout against schematic match first."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH, and Magic's extraction needs it")
    config = root / "primitives.toml"
    config.write_text(f'include = "{repo / "signoff" / "primitives.limits.toml"}"\n\n[library]\n'
                      f'cells = ["{CELL}"]\nlayout = "{folders["gds"]}/{{cell}}.gds"\n'
                      f'schematic = "{folders["spice"]}/{{cell}}.spice"\n')
    done = subprocess.run([signoff, "extract", str(config), CELL, "--to", str(folders["extracted"]),
                           "--out", str(root / "signoff")], cwd=root, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.xfail(strict=True, reason="listed miss: units are found by their instance names, so a layout that "
                   "exchanges the wiring of two units and keeps their names passes LVS and every check")
def test_wiring_against_the_names_fails(repo, tmp_path, xschem_home):
    done = build_and_check(repo, tmp_path, repo / "tests" / "faults" / "wiring_against_names.patch")

    assert done.returncode == 1, done.stdout
    assert "centroids differ by 1880.0 nm" in done.stdout
