import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_cases import Case, Group, check  # noqa: E402

FAULTS = [
    ("one_end_dummy", Case(groups=[Group(drop_right_dummy=True)]), "no tied-off dummy at the right end of row 1"),
    ("dummy_two_steps_out", Case(groups=[Group(right_dummy_shift_nm=10)]),
     "no tied-off dummy at the right end of row 1"),
    ("long_dummy", Case(groups=[Group(left_dummy_l_nm=2000)]),
     "dummy of W/L 2/2 at the left end of row 1 differs from the units' 2/1"),
    ("ring_gap", Case(groups=[Group(ring_gap=True)]), "no closed tap ring around group pair"),
    ("ring_without_cuts", Case(groups=[Group(ring_cuts=False)]), "ring around group pair has a side without contacts"),
    ("cuts_stop_for_2500nm", Case(groups=[Group(cut_gap_nm=2500)]),
     "ring around group pair has a side without contacts"),
    ("ring_on_other_net", Case(polarity="p", groups=[Group(ring_net="VNW", ring_own_well=True)]),
     "ring around group pair is on net VNW, the group's body is VDD"),
    ("n_ring_around_nfets", Case(groups=[Group(rings=("other",))]),
     "every tap ring around group pair is an n ring, and the group needs a p ring"),
    ("p_ring_around_pfets", Case(polarity="p", groups=[Group(rings=("other",))]),
     "every tap ring around group pair is a p ring, and the group needs an n ring"),
    ("double_ring_inside_out", Case(groups=[Group(rings=("other", "own"))]),
     "an n ring lies inside the p ring of group pair, which must be the innermost"),
    ("body_on_source_ring_on_vdd",
     Case(polarity="p", body="source", groups=[Group(ring_net="VDD", ring_own_well=True)]),
     "ring around group pair is on net VDD, the group's body is S"),
]


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_clean_pair_passes(tmp_path, polarity):
    result = check(Case(polarity=polarity), tmp_path)

    assert (result.rows, result.dummies, result.structure_reason) == ("2", "4", "")
    assert result.passed()


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_double_ring_passes(tmp_path, polarity):
    result = check(Case(polarity=polarity, groups=[Group(rings=("own", "other"))]), tmp_path)

    assert (result.rows, result.dummies, result.structure_reason) == ("2", "4", "")


def test_pfet_pair_with_its_body_on_source_passes(tmp_path):
    result = check(Case(polarity="p", body="source"), tmp_path)

    assert (result.rows, result.dummies, result.structure_reason) == ("2", "4", "")
    assert result.passed()


# cuts 1.8 um apart leave every point of the ring's edge within 1.0 um of one
PASSING = {"tap_column": Group(tap_column=2), "one_unit_rows": Group(rows=("A", "B")),
              "cuts_stop_for_1800nm": Group(cut_gap_nm=1800), "dummy_one_step_out": Group(right_dummy_shift_nm=5)}


@pytest.mark.parametrize("group", PASSING.values(), ids=PASSING.keys())
def test_other_layouts_pass(tmp_path, group):
    result = check(Case(groups=[group]), tmp_path)

    assert (result.rows, result.dummies, result.structure_reason) == ("2", "4", "")


@pytest.mark.parametrize("case, reason", [fault[1:] for fault in FAULTS], ids=[fault[0] for fault in FAULTS])
def test_fault_fails(tmp_path, case, reason):
    result = check(case, tmp_path)

    assert result.structure_reason.startswith(reason), result.structure_reason
    assert not result.passed()
