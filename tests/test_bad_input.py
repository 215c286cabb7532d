import pytest

# gallery file and the parameter its error must name
BAD_GALLERIES = [
    ("narrow_w.toml", "w"),
    ("short_l.toml", "l"),
    ("zero_units.toml", "units"),
    ("odd_units.toml", "units"),
    ("small_pair_inner.toml", "inner"),
    ("small_ring_inner.toml", "inner"),
    ("unknown_device.toml", "device"),
    ("nokit.toml", "kit"),
    ("garbled.toml", "gallery"),
]


def files_under(folder):
    if not folder.exists():
        return []
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def check_refused(done, parameter, tmp_path, out):
    assert done.returncode == 2, f"exit {done.returncode}, stderr: {done.stderr}"
    assert done.stderr.startswith(f"taycell: {parameter}: "), done.stderr
    assert "Traceback" not in done.stderr, done.stderr
    assert files_under(out) == []
    assert sorted(tmp_path.rglob("*.part")) == []


@pytest.mark.parametrize("gallery, parameter", BAD_GALLERIES, ids=[case for case, _ in BAD_GALLERIES])
def test_bad_gallery_is_refused(taycell, cases, tmp_path, gallery, parameter):
    out = tmp_path / "views"
    done = taycell("views", cases / gallery, "--out", out, "--build", tmp_path / "build")
    check_refused(done, parameter, tmp_path, out)


def test_missing_gallery_is_refused(taycell, tmp_path):
    out = tmp_path / "views"
    done = taycell("views", tmp_path / "absent.toml", "--out", out, "--build", tmp_path / "build")
    check_refused(done, "gallery", tmp_path, out)


def test_good_gallery_writes_three_views(taycell, cases, tmp_path):
    out = tmp_path / "views"
    done = taycell("views", cases / "good_pair.toml", "--out", out, "--build", tmp_path / "build")

    assert done.returncode == 0, done.stderr
    assert files_under(out) == ["tc_case_pair.sch", "tc_case_pair.sym", "tc_case_pair.tcl"]
    assert sorted(tmp_path.rglob("*.part")) == []
