from fractions import Fraction

import pytest

from taycell.errors import ParameterError
from taycell.primitives.pair import centroid_rows


def centroid(rows, letter):
    places = [(column, row) for row, letters in enumerate(rows)
              for column, mark in enumerate(letters) if mark == letter]
    return (Fraction(sum(x for x, _ in places), len(places)),
            Fraction(sum(y for _, y in places), len(places)))


def test_eight_units_read_abba_over_baab():
    assert centroid_rows(8) == ["ABBAABBA", "BAABBAAB"]


@pytest.mark.parametrize("units", [2, 8, 16])
def test_both_sides_share_one_centroid(units):
    rows = centroid_rows(units)

    assert len(rows) == 2
    assert all(len(row) == units and set(row) <= {"A", "B"} for row in rows)
    assert sum(row.count("A") for row in rows) == units
    assert sum(row.count("B") for row in rows) == units
    assert centroid(rows, "A") == centroid(rows, "B")


@pytest.mark.parametrize("units", [2, 8, 16])
def test_rows_complement_each_other(units):
    first, second = centroid_rows(units)
    assert all({upper, lower} == {"A", "B"} for upper, lower in zip(first, second))


def test_largest_group_is_drawn_and_the_next_is_refused():
    assert len(centroid_rows(64)[0]) == 64
    with pytest.raises(ParameterError) as caught:
        centroid_rows(66)
    assert caught.value.parameter == "units"


@pytest.mark.parametrize("units", [0, 1, 3, -2])
def test_bad_unit_counts_name_units(units):
    with pytest.raises(ParameterError) as caught:
        centroid_rows(units)
    assert caught.value.parameter == "units"
    assert str(caught.value).startswith("units: ")
