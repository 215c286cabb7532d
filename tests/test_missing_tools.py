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
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    done = taycell("views", "gallery.toml", "--out", out, "--build", tmp_path / "build",
                   env=dict(without_magic, TMPDIR=str(scratch)))

    check_missing(done, "magic")
    assert not out.exists() or not any(out.iterdir())
    # the probe's scratch folder goes with the gallery, as the message names nothing in it
    assert list(scratch.iterdir()) == []
    assert not (tmp_path / "build").exists()


def test_failed_magic_run_keeps_the_output_it_names(taycell, tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\necho planted failure\nexit 1\n")
    (tools / "magic").chmod(0o755)
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", TMPDIR=str(scratch))
    done = taycell("list", "gallery.toml", "--build", tmp_path / "build", env=env)

    check_missing(done, "Magic")
    named = re.search(r"see (\S+magic\.out)", done.stderr)
    assert named, done.stderr
    assert Path(named.group(1)).read_text().strip() == "planted failure"
    assert Path(named.group(1)).is_relative_to(scratch)
    assert not (tmp_path / "build").exists()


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
