import struct

import pytest

from taycell.errors import ToolError
from taycell.gdsfile import zero_dates
from taycell.magfile import clusters, read_mag


def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def small_gds(stamp):
    dates = struct.pack(">12h", *([2026, 12, 24, 1, 2, stamp] * 2))
    return (record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, dates)
            + record(0x05, 0x02, dates) + record(0x07, 0x00) + record(0x04, 0x00))


def test_dates_are_zeroed(tmp_path):
    first, second = tmp_path / "a.gds", tmp_path / "b.gds"
    first.write_bytes(small_gds(3))
    second.write_bytes(small_gds(59))
    zero_dates(first)
    zero_dates(second)

    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes()[4:6] == struct.pack(">h", 600)


def test_truncated_gds_fails(tmp_path):
    path = tmp_path / "cut.gds"
    path.write_bytes(small_gds(3)[:-6])
    with pytest.raises(ToolError):
        zero_dates(path)


def test_mag_scale_and_rectangles():
    scale, layers, uses = read_mag("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 20\n"
                                   "use dev u1\ntransform 1 0 5 0 1 6\nbox 0 0 1 1\n<< end >>\n")
    assert scale == 5.0
    assert layers["metal1"] == [(0, 0, 10, 20)]
    assert uses[0]["transform"] == [1, 0, 5, 0, 1, 6]


def test_garbled_mag_fails():
    with pytest.raises(ToolError):
        read_mag("magic\n<< metal1 >>\nrect 0 0 10\n")


def test_clusters_join_touching_rectangles_in_either_order():
    rects = [(0, 0, 10, 10), (20, 0, 30, 10), (10, 0, 20, 5)]
    assert sorted(clusters(rects)) == [(0, 0, 30, 10)]
    assert sorted(clusters(rects[::-1])) == [(0, 0, 30, 10)]
    assert sorted(clusters([(0, 0, 10, 10), (11, 0, 20, 10)])) == [(0, 0, 10, 10), (11, 0, 20, 10)]
