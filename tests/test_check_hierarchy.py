import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_cases import Case, Group, check, write_case  # noqa: E402
from taycell.checks.groups import matched_groups  # noqa: E402
from taycell.checks.layout import LayoutRecord  # noqa: E402
from taycell.checks.netlists import read_schematic  # noqa: E402
from taycell.checks.record import Folders, read_record  # noqa: E402
from taycell.errors import ToolError  # noqa: E402

PLACED = [Group(prefix="XB"), Group(prefix="XT")]


def schematic_of(folders, name="tc_check"):
    return read_schematic(folders["views"] / f"{name}.sch", folders["spice"] / f"{name}.spice", name)


def test_placed_cells_are_flattened(tmp_path):
    folders = write_case(Case(instances=True, internal=("D1", "D2"), groups=PLACED), tmp_path)
    record = read_record("tc_check", Folders(folders["gds"], folders["extracted"], folders["views"], folders["spice"]))
    schematic = record.schematic

    groups = matched_groups(record)
    by_name = {device.name: device for device in schematic}

    assert [group.name for group in groups] == ["XB/pair", "XT/pair"]
    assert [device.name for device in groups[1].devices] == ["XT/M1", "XT/M2"]
    assert [unit.name for unit in groups[1].units["XT/M1"]] == ["XT/M1_1", "XT/M1_2", "XT/M1_3", "XT/M1_4"]
    assert by_name["XT/M1"].first.terminals() == {"d": "XT/D1", "g": "XT_G1", "s": "XT_S", "b": "VSS"}
    assert by_name["XB/MD"].first.terminals() == {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"}
    assert schematic.aliases["XT/G1"] == "XT_G1" and "XT/D1" not in schematic.aliases
    assert (record.unplaced, record.strangers) == ([], [])


def test_units_of_two_instances_keep_their_paths(tmp_path):
    folders = write_case(Case(instances=True, internal=("D1", "D2"), groups=PLACED), tmp_path)
    layout = LayoutRecord(folders["gds"] / "tc_check.gds")
    bottom, top = layout.units["XB/M1_1"], layout.units["XT/M1_1"]

    assert len(layout.units) == 24
    assert bottom.cell == top.cell
    assert top.place.x - bottom.place.x > 0 and top.place.y == bottom.place.y
    assert check(Case(instances=True, internal=("D1", "D2"), groups=PLACED), tmp_path / "checked").passed()


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("top_labels", [True, False], ids=["top_labels", "cell_labels_only"])
def test_placed_pairs_pass(tmp_path, polarity, top_labels):
    result = check(Case(polarity=polarity, instances=True, top_labels=top_labels, groups=PLACED), tmp_path)

    assert (result.centroid, result.rows, result.dummies) == ("0.0 nm", "4", "8")
    assert result.balance_compared == "XB_D1/XB_D2, XB_G1/XB_G2, XT_D1/XT_D2, XT_G1/XT_G2"
    assert result.passed(), (result.centroid_reason, result.structure_reason, result.balance_reason)


@pytest.mark.parametrize("worse", ["XB", "XT"])
def test_centroid_error_in_one_instance_is_found(tmp_path, worse):
    groups = [Group(prefix=prefix, offset={"M1": 40 if prefix == worse else 20}) for prefix in ("XB", "XT")]
    result = check(Case(instances=True, groups=groups), tmp_path)

    assert result.centroid == "10.0 nm"
    assert f"centroids differ by 10.0 nm in group {worse}/pair ({worse}/M1 and {worse}/M2)" in result.centroid_reason


def test_placed_cell_without_a_name_fails(tmp_path):
    folders = write_case(Case(instances=True, groups=PLACED), tmp_path)
    path = folders["gds"] / "tc_check.gds"
    layout = db.Layout()
    layout.read(str(path))
    for instance in layout.top_cells()[0].each_inst():
        instance.delete_property(61)
    layout.write(str(path))

    with pytest.raises(ToolError, match="without an instance name"):
        LayoutRecord(path)


def test_missing_cell_schematic_fails(tmp_path):
    folders = write_case(Case(instances=True, groups=PLACED), tmp_path)
    (folders["views"] / "tc_check_pair.sch").unlink()

    with pytest.raises(ToolError, match="no schematic .*tc_check_pair.sch"):
        schematic_of(folders)


def test_instance_with_the_wrong_net_count_fails(tmp_path):
    folders = write_case(Case(instances=True, groups=PLACED), tmp_path)
    netlist = folders["spice"] / "tc_check.spice"
    netlist.write_text(netlist.read_text().replace("XT XT_D1 ", "XT "))

    with pytest.raises(ToolError, match="gives XT 5 nets, and .subckt tc_check_pair has 6 ports"):
        schematic_of(folders)
