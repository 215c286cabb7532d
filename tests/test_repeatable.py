import time


def differing_offsets(first, second):
    offsets = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
    if len(first) != len(second):
        offsets.append(min(len(first), len(second)))
    return offsets


def test_views_repeat_byte_for_byte(taycell, tmp_path, gallery_views):
    again = tmp_path / "views"
    done = taycell("views", "gallery.toml", "--out", again, "--build", tmp_path / "build")
    assert done.returncode == 0, done.stderr

    names = sorted(path.name for path in gallery_views.iterdir())
    assert names == sorted(path.name for path in again.iterdir())
    assert {name.rsplit(".", 1)[1] for name in names} == {"sym", "sch", "tcl"}
    changed = [name for name in names if (gallery_views / name).read_bytes() != (again / name).read_bytes()]
    assert changed == []


def test_gds_repeats_byte_for_byte(taycell, tmp_path, gallery_views):
    layouts = []
    for run in ("first", "second"):
        # GDS dates count whole seconds, so the second run must start in a later second to
        # show a clock that leaks into the file
        if layouts:
            time.sleep(1.1)
        out = tmp_path / run / "gds"
        done = taycell("gds", "tc_pair_n2", "--views", gallery_views, "--out", out,
                       "--build", tmp_path / run / "build")
        assert done.returncode == 0, done.stderr
        layouts.append((out / "tc_pair_n2.gds").read_bytes())

    assert len(layouts[0]) > 0
    assert differing_offsets(*layouts) == []
