import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_cases import Case, Group, check  # noqa: E402

# a ring side is 600 nm wide with its cuts in the middle, so a cut's edge lies 215 nm from the side's edge;
# a stretch of g nm between two cuts leaves a point sqrt((g / 2)^2 + 215^2) from the nearest, which passes
# 1.0 um at g = 1953 nm
FAULTS = [
    ("one_end_dummy", Case(groups=[Group(drop_right_dummy=True)]), "no tied-off dummy at the right end of row 1"),
    ("dummy_one_step_out", Case(groups=[Group(right_dummy_shift_nm=5)]),
     "unit MD_2 lies 5 nm off the pitch of row 1 (3.000 um)"),
    ("dummy_two_steps_out", Case(groups=[Group(right_dummy_shift_nm=10)]),
     "unit MD_2 lies 10 nm off the pitch of row 1 (3.000 um)"),
    ("long_dummy", Case(groups=[Group(left_dummy_l_nm=2000)]),
     "dummy ML_1 of nfet_g5v0d10v5 2/2 at the left end of row 1 differs from the units' nfet_g5v0d10v5 2/1"),
    ("ring_gap", Case(groups=[Group(ring_gap=True)]), "no closed tap ring around group pair"),
    ("ring_without_cuts", Case(groups=[Group(ring_cuts=False)]),
     "tap ring of group pair, with its bars and columns, has a stretch without contacts"),
    ("bar_without_cuts", Case(groups=[Group(bar_cuts=False)]),
     "tap ring of group pair, with its bars and columns, has a stretch without contacts"),
    ("cuts_stop_for_1955nm", Case(groups=[Group(cut_gap_nm=1955)]),
     "tap ring of group pair, with its bars and columns, has a stretch without contacts"),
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
    ("end_unit_one_step_along", Case(groups=[Group(shift={"M1_1": (5, 0)})]),
     "unit M1_1 lies 5 nm off the pitch of row 1 (3.000 um)"),
    ("end_unit_one_step_back", Case(groups=[Group(shift={"M1_1": (-5, 0)})]),
     "unit M1_1 lies -5 nm off the pitch of row 1 (3.000 um)"),
    ("inner_unit_one_step_along", Case(groups=[Group(shift={"M2_1": (5, 0)})]),
     "unit M2_1 lies 5 nm off the pitch of row 1 (3.000 um)"),
    ("inner_unit_one_step_across", Case(groups=[Group(shift={"M2_1": (0, 5)})]),
     "unit M2_1 lies 5 nm off the line of row 1"),
    ("last_unit_one_step_down", Case(groups=[Group(shift={"M1_4": (0, -5)})]),
     "unit M1_4 lies -5 nm off the line of row 2"),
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


PASSING = {"tap_column": Group(tap_column=2), "one_unit_rows": Group(rows=("A", "B")),
           "cuts_stop_for_1950nm": Group(cut_gap_nm=1950), "unit_back_on_its_pitch": Group(shift={"M1_2": (0, 0)})}


@pytest.mark.parametrize("group", PASSING.values(), ids=PASSING.keys())
def test_other_layouts_pass(tmp_path, group):
    result = check(Case(groups=[group]), tmp_path)

    assert (result.rows, result.dummies, result.structure_reason) == ("2", "4", "")


@pytest.mark.parametrize("case, reason", [fault[1:] for fault in FAULTS], ids=[fault[0] for fault in FAULTS])
def test_fault_fails(tmp_path, case, reason):
    result = check(case, tmp_path)

    assert result.structure_reason.startswith(reason), result.structure_reason
    assert not result.passed()


def test_dropped_dummy_is_named(tmp_path):
    result = check(Case(groups=[Group(drop_right_dummy=True)]), tmp_path)

    assert "(and 1 more)" in result.structure_reason
    assert result.rows == "2"


def test_unit_off_its_line_stays_in_its_row(tmp_path):
    result = check(Case(groups=[Group(shift={"M2_1": (0, 10)})]), tmp_path)

    assert result.rows == "2"
    assert result.structure_reason.startswith("unit M2_1 lies 10 nm off the line of row 1")


# dummies judged by the nets and size that the layout gives them

@pytest.mark.parametrize("terminal", ["d", "g", "s"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_dummy_with_one_terminal_off_its_tie_net_fails(tmp_path, polarity, terminal):
    result = check(Case(polarity=polarity, groups=[Group(dummy_nets={terminal: "D1"})]), tmp_path)

    assert result.structure_reason.startswith("MD_2 at the right end of row 1 is not a tied-off dummy: the layout "
                                              "wires it as"), result.structure_reason
    assert not result.passed()


def test_dummies_on_the_drains_fail(tmp_path):
    drains = {"d": "D1", "g": "D1", "s": "D1"}
    result = check(Case(groups=[Group(dummy_nets=drains)]), tmp_path)

    assert result.structure_reason.startswith("MD_2 at the right end of row 1 is not a tied-off dummy")


def test_floating_dummy_fails(tmp_path):
    result = check(Case(groups=[Group(dummy_nets={"d": "a_1#", "g": "a_2#", "s": "a_3#"})]), tmp_path)

    assert result.structure_reason.startswith("MD_2 at the right end of row 1 is not a tied-off dummy: the layout "
                                              "wires it as sky130_fd_pr__nfet_g5v0d10v5 2/1 g a_2# s/d a_1# a_3#")


def test_dummy_on_its_tie_net_passes(tmp_path):
    result = check(Case(groups=[Group(dummy_nets={"d": "VSS", "g": "VSS", "s": "VSS"})]), tmp_path)

    assert result.passed(), result.structure_reason


@pytest.mark.parametrize("w_nm", [1995, 2005])
def test_dummy_a_grid_step_off_the_unit_width_fails(tmp_path, w_nm):
    result = check(Case(groups=[Group(right_dummy_w_nm=w_nm)]), tmp_path)

    assert result.structure_reason.startswith(f"dummy MD_2 of nfet_g5v0d10v5 {w_nm / 1000:g}/1 at the right end of "
                                              f"row 1 differs from the units' nfet_g5v0d10v5 2/1")


def test_dummy_of_the_unit_width_passes(tmp_path):
    result = check(Case(groups=[Group(right_dummy_w_nm=2000)]), tmp_path)

    assert result.passed(), result.structure_reason


# every ring of the group, inner and outer

@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
@pytest.mark.parametrize("ring, kind", [(0, "a p ring"), (1, "an n ring")])
def test_ring_with_a_side_missing_fails(tmp_path, ring, kind, side):
    result = check(Case(groups=[Group(rings=("own", "other"), missing_side=(ring, side))]), tmp_path)

    assert f"{kind} around group pair is open on its {side} side" in result.structure_reason, \
        result.structure_reason
    assert not result.passed()


@pytest.mark.parametrize("side", ["top", "right"])
def test_outer_ring_of_a_pfet_pair_with_a_side_missing_fails(tmp_path, side):
    result = check(Case(polarity="p", groups=[Group(rings=("own", "other"), missing_side=(1, side))]), tmp_path)

    assert result.structure_reason.startswith(f"a p ring around group pair is open on its {side} side")


@pytest.mark.parametrize("net, what", [("D1", "net D1, which is a net of the group's units"),
                                       ("VNW", "net VNW, which is no port of the cell")])
def test_outer_ring_off_a_supply_port_fails(tmp_path, net, what):
    result = check(Case(groups=[Group(rings=("own", "other"), outer_net=net)]), tmp_path)

    assert result.structure_reason.startswith("outer n ring around group pair"), result.structure_reason
    assert result.structure_reason.endswith(what)


# units by their wiring and orientation

def test_units_wired_as_each_other_fail(tmp_path):
    result = check(Case(groups=[Group(exchange=("M1_1", "M2_1"))]), tmp_path)

    assert result.centroid_reason.startswith("centroids differ by"), result.centroid_reason


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_unit_drawn_flipped_fails(tmp_path, polarity):
    result = check(Case(polarity=polarity, groups=[Group(flip=("M1_1",))]), tmp_path)

    assert result.structure_reason.startswith("unit M1_1 in the left half of row 1 is drawn flipped left to right, "
                                              "and the other units of that half upright"), result.structure_reason


def test_flipped_dummy_beside_an_upright_unit_is_named(tmp_path):
    # a half of two, the outer one flipped: the outer one sets the half, so the unit is named
    result = check(Case(groups=[Group(rows=("AB", "BA"), flip=("MD_1",))]), tmp_path)

    assert result.structure_reason.startswith("unit M1_1 in the left half of row 1 is drawn upright, and the other "
                                              "units of that half flipped left to right"), result.structure_reason


def test_flipped_unit_beside_an_upright_dummy_is_named(tmp_path):
    result = check(Case(groups=[Group(rows=("AB", "BA"), flip=("M1_1",))]), tmp_path)

    assert result.structure_reason.startswith("unit M1_1 in the left half of row 1 is drawn flipped left to right")


def test_right_half_drawn_as_the_mirror_image_passes(tmp_path):
    result = check(Case(groups=[Group(flip=("M2_2", "M1_2", "MD_2"))]), tmp_path)

    assert result.passed(), result.structure_reason
