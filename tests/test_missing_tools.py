import os
import re
import shutil
from pathlib import Path

import pytest


def path_without(tool, folder):
    """A PATH of one folder that links every executable of the current PATH except `tool`."""
    folder.mkdir()
    for entry in os.environ.get("PATH", "").split(os.pathsep):
        source_folder = Path(entry)
        if not entry or not source_folder.is_dir():
            continue
        for source in sorted(source_folder.iterdir()):
            link = folder / source.name
            # the first folder on PATH wins, as it would in a shell
            if source.name == tool or link.is_symlink():
                continue
            if source.is_file() and os.access(source, os.X_OK):
                link.symlink_to(source)

    assert shutil.which(tool, path=str(folder)) is None
    return dict(os.environ, PATH=str(folder))


@pytest.fixture(scope="module")
def without_magic(tmp_path_factory):
    return path_without("magic", tmp_path_factory.mktemp("path") / "bin")


@pytest.fixture(scope="module")
def without_xschem(tmp_path_factory):
    return path_without("xschem", tmp_path_factory.mktemp("path") / "bin")


def check_missing(done, tool):
    assert done.returncode == 2, f"exit {done.returncode}, stderr: {done.stderr}"
    assert done.stderr.startswith("taycell: "), done.stderr
    assert re.search(rf"\b{tool}\b", done.stderr), done.stderr


def test_views_need_magic(taycell, tmp_path, without_magic):
    out = tmp_path / "views"
    done = taycell("views", "gallery.toml", "--out", out, "--build", tmp_path / "build", env=without_magic)

    check_missing(done, "magic")
    assert not out.exists() or not any(out.iterdir())


def test_gds_needs_magic(taycell, tmp_path, gallery_views, without_magic):
    out = tmp_path / "gds"
    done = taycell("gds", "tc_pair_n2", "--views", gallery_views, "--out", out, "--build", tmp_path / "build",
                   env=without_magic)

    check_missing(done, "magic")
    assert not (out / "tc_pair_n2.gds").exists()


def test_netlist_needs_xschem(taycell, tmp_path, gallery_views, without_xschem):
    out = tmp_path / "spice"
    done = taycell("netlist", "tc_pair_n2", "--views", gallery_views, "--out", out, env=without_xschem)

    check_missing(done, "xschem")
    assert not (out / "tc_pair_n2.spice").exists()
