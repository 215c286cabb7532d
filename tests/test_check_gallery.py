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
