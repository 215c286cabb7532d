import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_cases import Case, write_case  # noqa: E402
from taycell.checks import Failure  # noqa: E402
from taycell.checks.layout import FLIPPED_LEFT_TO_RIGHT, drawn_size, orientation  # noqa: E402
from taycell.checks.netlists import Extraction, Transistor  # noqa: E402
from taycell.checks.trace import compare, name_nets  # noqa: E402
from taycell.errors import ToolError  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
KIND = ("mos", NFET, (2.0, 1.0))


def mos(gate, source, drain, body):
    return (KIND, [("g", gate), ("sd", source), ("sd", drain), ("b", body)])


def magic(*devices):
    return Extraction([Transistor(f"X{index}", NFET, 2, 1, d, g, s, b) for index, (d, g, s, b) in enumerate(devices)],
                      [])


def test_labels_name_their_nets_and_magic_names_the_rest():
    # cluster 1 is D1, 2 is G1, 3 is VSS; 4 and 5 carry no label
    traced = [mos(2, 4, 1, 3), mos(3, 5, 3, 3)]
    labels = {1: "d1", 2: "g1", 3: "vss"}
    extraction = magic(("D1", "G1", "x1", "VSS"), ("VSS", "VSS", "a_7#", "VSS"))

    names = name_nets(traced, labels, extraction, "extracted.spice")

    assert (names[4], names[5]) == ("x1", "a_7#")
    compare(traced, names, extraction, "extracted.spice")


def test_unlabelled_nets_that_magic_lacks_fail():
    traced = [mos(2, 4, 1, 3), mos(3, 5, 6, 3)]
    extraction = magic(("D1", "G1", "x1", "VSS"), ("a_7#", "VSS", "a_7#", "VSS"))

    with pytest.raises(Failure, match="2 unlabelled nets of the layout and 0 of extracted.spice"):
        name_nets(traced, {1: "d1", 2: "g1", 3: "vss"}, extraction, "extracted.spice")


@pytest.mark.parametrize("ours, theirs, says", [
    ([mos(2, 3, 1, 3)], [("D1", "G1", "VSS", "VSS"), ("D2", "G1", "VSS", "VSS")],
     "extracted.spice holds a nfet_g5v0d10v5 2/1 on b vss, g g1, sd d2, sd vss, which no placed unit is"),
    ([mos(2, 3, 1, 3), mos(2, 3, 1, 3)], [("D1", "G1", "VSS", "VSS")],
     "the layout places a nfet_g5v0d10v5 2/1 on b vss, g g1, sd d1, sd vss, which extracted.spice lacks"),
])
def test_layout_and_extraction_that_differ_fail(ours, theirs, says):
    labels = {1: "d1", 2: "g1", 3: "vss"}
    extraction = magic(*theirs)

    with pytest.raises(Failure, match=says):
        compare(ours, labels, extraction, "extracted.spice")


def test_extraction_that_lacks_a_drawn_unit_fails_every_check(tmp_path):
    folders = write_case(Case(), tmp_path)
    path = folders["extracted"] / "tc_check.spice"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("X7 ")) + "\n")
    from taycell.checks.record import Folders
    from taycell.checks.run import check_cell

    result = check_cell("tc_check", Folders(folders["gds"], folders["extracted"], folders["views"], folders["spice"]))

    assert result.centroid_reason == result.structure_reason == result.balance_reason
    assert result.structure_reason.startswith("the units of the layout and the devices of Magic's extraction differ")


def test_two_labels_on_one_net_fail(tmp_path):
    # a drain pad labelled twice
    folders = write_case(Case(), tmp_path)
    gds = folders["gds"] / "tc_check.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    texts = list(top.shapes(layout.layer(67, 5)).each())
    first = next(shape for shape in texts if shape.text_string == "D1")
    top.shapes(layout.layer(67, 5)).insert(db.Text("G2", first.text_trans))
    layout.write(str(gds))
    from taycell.checks.record import Folders
    from taycell.checks.run import check_cell

    result = check_cell("tc_check", Folders(folders["gds"], folders["extracted"], folders["views"], folders["spice"]))

    assert result.structure_reason in ("labels d1 and g2 lie on one net of the layout",
                                       "labels g2 and d1 lie on one net of the layout")


def test_every_orientation_and_its_mirror_image():
    flip = db.ICplxTrans(1, 180, True, 0, 0)
    for angle in (0, 90, 180, 270):
        for mirror in (False, True):
            placed = db.ICplxTrans(1, angle, mirror, 0, 0)
            assert FLIPPED_LEFT_TO_RIGHT[orientation(placed)] == orientation(flip * placed)


def test_generator_cell_of_no_kit_device_fails():
    region = db.Region(db.Box(0, 0, 1000, 2000))

    with pytest.raises(ToolError, match="draws no device of the kit"):
        drawn_size("sky130_fd_pr__nokit_fet_1", region, 1.0)


@pytest.mark.parametrize("cell, size", [
    ("sky130_fd_pr__nfet_g5v0d10v5_AB", (2.0, 1.0)),
    ("sky130_fd_pr__res_high_po_0p69_AB", (1.0, 2.0)),
    ("sky130_fd_pr__cap_mim_m3_1_AB", (1.0, 2.0)),
])
def test_sizes_read_along_each_generator_axis(cell, size):
    # a box 1 um along x and 2 um along y
    drawn = drawn_size(cell, db.Region(db.Box(0, 0, 1000, 2000)), 1.0)

    assert (drawn.size, drawn.fingers) == (size, 1)


def test_fingers_of_two_sizes_fail():
    region = db.Region(db.Box(0, 0, 1000, 2000)) + db.Region(db.Box(3000, 0, 4000, 2500))

    with pytest.raises(ToolError, match="fingers of 2 sizes"):
        drawn_size("sky130_fd_pr__nfet_g5v0d10v5_AB", region, 1.0)
