import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_cases import Case, check, write_case  # noqa: E402
from taycell.checks import Failure  # noqa: E402
from taycell.checks.groups import matched_groups  # noqa: E402
from taycell.checks.netlists import SchematicDevice, Transistor  # noqa: E402

BAD_INPUTS = [
    ("missing_gds", Case(gds="missing"), "no layout "),
    ("garbled_gds", Case(gds="garbled"), "KLayout cannot read "),
    ("missing_extraction", Case(extracted="missing"), "no netlist "),
    ("truncated_extraction", Case(extracted="truncated"), "has no .ends"),
    ("extraction_disagrees", Case(extracted="disagree"), "the layout disagrees with Magic's extraction"),
    ("no_matched_group", Case(marks=False), "the schematic names no matched group"),
    ("unit_not_drawn", Case(undrawn_units=1),
     "the layout has 4 devices with the model, size and nets of M1, and the schematic has 5 units"),
]


@pytest.mark.parametrize("case, reason", [bad[1:] for bad in BAD_INPUTS], ids=[bad[0] for bad in BAD_INPUTS])
def test_bad_input_fails_both_checks(tmp_path, case, reason):
    result = check(case, tmp_path)

    assert reason in result.centroid_reason
    assert reason in result.structure_reason
    assert not result.passed()


def folder_options(folders):
    return [option for name, path in folders.items() for option in (f"--{name}", path)]


def test_command_fails_a_bad_cell_and_passes_a_good_one(taycell, cases, tmp_path):
    gallery = cases / "check" / "gallery.toml"
    good = write_case(Case(), tmp_path / "good")
    bad = write_case(Case(extracted="truncated"), tmp_path / "bad")

    passed = taycell("check", "tc_check", "--gallery", gallery, *folder_options(good))
    failed = taycell("check", "tc_check", "--gallery", gallery, *folder_options(bad))

    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert failed.returncode == 1, failed.stdout + failed.stderr
    rows = [line for line in failed.stdout.splitlines() if line.startswith("tc_check ")]
    assert len(rows) == 3 and all("FAIL" in row and "has no .ends" in row for row in rows)


def test_unknown_cell_is_a_usage_error(taycell, cases):
    done = taycell("check", "tc_nocell", "--gallery", cases / "check" / "gallery.toml")

    assert done.returncode == 2
    assert done.stderr.startswith("taycell: cell: tc_nocell "), done.stderr


def test_devices_that_cannot_be_told_apart_fail():
    unit = Transistor("XM1_1", "sky130_fd_pr__nfet_g5v0d10v5", 5, 1, "D", "G", "S", "VSS")
    twin = Transistor("XM2_1", "sky130_fd_pr__nfet_g5v0d10v5", 5, 1, "S", "G", "D", "VSS")
    schematic = [SchematicDevice("M1", [unit], "pair"), SchematicDevice("M2", [twin], "pair")]

    with pytest.raises(Failure, match="M1 and M2 have the same model, size and nets"):
        matched_groups(schematic, [])
