import pytest

from taycell.errors import ParameterError
from taycell.primitives.mirror import mirror_row
from taycell.primitives.rows import RING_CLEAR_NM, mirrored_cuts, plan_row, reach_nm, spread
from taycell.probe import Geometry

RULES = {"diff_space": 300}
COLUMN_NM = 600


def unit(width, height):
    return Geometry(cellname="unit", width=width, height=height, source=(0, 0, 1, 1), drain=(0, 0, 1, 1),
                    gate_top=(0, 0, 1, 1), gate_bottom=(0, 0, 1, 1), diff=(0, 0, width, height))


def farthest_from_taps(plan):
    """Half the widest free span between the row's tap columns and its two ends, the worst x distance."""
    taps = [(-RING_CLEAR_NM - COLUMN_NM, -RING_CLEAR_NM), *plan.columns,
            (plan.width + RING_CLEAR_NM, plan.width + RING_CLEAR_NM + COLUMN_NM)]
    return max((right[0] - left[1]) / 2 for left, right in zip(taps, taps[1:]))


def test_unit_at_the_reach_takes_no_columns():
    height = 2 * (reach_nm() - RING_CLEAR_NM)
    plan = plan_row(30, unit(2000, height), RULES, COLUMN_NM)
    assert plan.columns == ()
    assert plan.xs[1] - plan.xs[0] == 2300


def test_unit_one_grid_step_past_the_reach_takes_columns():
    tall = unit(2000, 2 * (reach_nm() - RING_CLEAR_NM) + 10)
    plan = plan_row(30, tall, RULES, COLUMN_NM)

    assert plan.columns
    assert farthest_from_taps(plan) <= reach_nm()


@pytest.mark.parametrize("count", [4, 14, 18, 31])
def test_columns_keep_every_unit_in_reach(count):
    tall = unit(3500, 40000)
    plan = plan_row(count, tall, RULES, COLUMN_NM)

    assert len(plan.xs) == count
    assert farthest_from_taps(plan) <= reach_nm()
    assert all(right - left == COLUMN_NM for left, right in plan.columns)


def test_unit_too_wide_to_tap_is_refused():
    with pytest.raises(ParameterError) as caught:
        plan_row(4, unit(2 * reach_nm(), 40000), RULES, COLUMN_NM)
    assert caught.value.parameter == "l"


def centre_of(plan, places):
    return sum(plan.xs[place] for place in places) / len(places)


@pytest.mark.parametrize("count, most, sizes", [
    (14, 7, [7, 7]), (14, 5, [5, 4, 5]), (16, 6, [5, 6, 5]), (18, 5, [4, 5, 5, 4]), (17, 9, [6, 5, 6]),
    (17, 5, [3, 4, 3, 4, 3]), (11, 9, [4, 3, 4]), (13, 9, [4, 5, 4]), (7, 7, [7]), (8, 7, [4, 4]),
])
def test_runs_read_the_same_from_either_end(count, most, sizes):
    assert spread(count, most) == sizes


@pytest.mark.parametrize("count", [11, 12, 13, 17, 31])
def test_columns_lie_symmetric_about_the_row_middle(count):
    # runs of at most 9 units: an odd count in two runs cannot read the same from both ends
    plan = plan_row(count, unit(2700, 40000), RULES, COLUMN_NM)

    assert plan.columns
    assert [x1 + x2 for x1, x2 in plan.columns] == [2 * plan.width - x1 - x2 for x1, x2 in reversed(plan.columns)]
    assert [x1 + x2 for x1, x2 in zip(plan.xs, reversed(plan.xs))] == [plan.xs[-1] + plan.xs[0]] * count
    assert farthest_from_taps(plan) <= reach_nm()


def test_columns_fall_only_between_blocks_that_keep_the_centroid():
    # an outputs block BCCB cut after its first unit puts B one column further out than C
    row = "D" + mirror_row([2, 4, 4]) + "D"
    plan = plan_row(len(row), unit(4580, 30880), RULES, COLUMN_NM, cuts=mirrored_cuts(row))
    centres = {letter: centre_of(plan, [place for place, found in enumerate(row) if found == letter])
               for letter in "ABC"}

    assert plan.columns
    assert set(centres.values()) == {plan.xs[-1] / 2}


def test_cuts_keep_each_pair_even_on_the_left():
    assert mirrored_cuts("DBCCBAACBBCD") == {1, 3, 5, 6, 7, 9, 11}
    assert mirrored_cuts("DABBAABBAD") == set(range(1, 10))


@pytest.mark.parametrize("row", ["DBCCBAABCCD", "DAABD"])
def test_row_that_is_not_its_own_mirror_image_is_refused(row):
    with pytest.raises(ParameterError) as caught:
        mirrored_cuts(row)
    assert caught.value.parameter == "ratio"


def test_row_with_no_symmetric_cuts_in_reach_is_refused():
    # a row of two units a run can only be cut in its middle, which the cuts leave out
    assert spread(12, 2, cuts={1, 11}) is None
    with pytest.raises(ParameterError) as caught:
        plan_row(12, unit(4580, 30880), {"diff_space": 300}, COLUMN_NM, cuts={1, 11})
    assert caught.value.parameter == "w"
