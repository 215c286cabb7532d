import pytest

from taycell.errors import ParameterError
from taycell.primitives.rows import RING_CLEAR_NM, plan_row, reach_nm, spread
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


@pytest.mark.parametrize("count, segments, sizes", [
    (14, 2, [7, 7]), (14, 3, [5, 4, 5]), (16, 3, [5, 6, 5]), (18, 4, [5, 4, 4, 5]), (17, 4, [5, 4, 4, 4]),
])
def test_segments_read_the_same_from_either_end_where_they_can(count, segments, sizes):
    assert spread(count, segments) == sizes
