import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_cases import Case, check, write_case  # noqa: E402

BAD_INPUTS = [
    ("missing_gds", Case(gds="missing"), "no layout "),
    ("garbled_gds", Case(gds="garbled"), "KLayout cannot read "),
    ("missing_extraction", Case(extracted="missing"), "no netlist "),
    ("truncated_extraction", Case(extracted="truncated"), "has no .ends"),
    ("garbled_device_card", Case(extracted="garbled"), "line 4 of "),
    ("no_matched_group", Case(marks=False), "the schematic names no matched group"),
    ("mark_with_a_space", Case(mark_text="pa ir"), "has 'ir' among its attributes, which is no key=value"),
    ("quoted_mark_with_a_space", Case(mark_text='"pa ir"'), "marks M1_1 matched='pa ir', which is not one word"),
]


@pytest.mark.parametrize("case, reason", [bad[1:] for bad in BAD_INPUTS], ids=[bad[0] for bad in BAD_INPUTS])
def test_bad_input_fails_every_column(tmp_path, case, reason):
    result = check(case, tmp_path)

    for found in (result.centroid_reason, result.structure_reason, result.balance_reason):
        assert reason in found, found
    assert (result.centroid, result.rows, result.balance) == ("-", "-", "-")
    assert not result.passed()


def test_garbled_card_names_its_file_and_line(tmp_path):
    result = check(Case(extracted="garbled"), tmp_path)

    assert result.balance_reason.startswith(f"line 4 of {tmp_path / 'extracted' / 'tc_check.spice'} gives w ")


def test_unit_the_layout_does_not_place_fails(tmp_path):
    result = check(Case(undrawn_units=1), tmp_path)

    assert result.centroid_reason == "in group pair the layout wires 4 of the 5 units of M1"
    assert result.structure_reason == "the layout wires 4 of the 5 units of M1"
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
