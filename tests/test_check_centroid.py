import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_cases import Case, Group, check  # noqa: E402
from taycell.checks import Failure  # noqa: E402
from taycell.checks.centroid import spread  # noqa: E402
from taycell.checks.layout import Place  # noqa: E402

# one of four equal units moved by four times the wanted centroid offset
OFFSETS = [
    ("M1", 20, "5.0 nm", True),
    ("M2", 20, "5.0 nm", True),
    ("M1", 40, "10.0 nm", False),
    ("M2", 40, "10.0 nm", False),
]


def test_units_on_the_grid_share_one_centroid(tmp_path):
    result = check(Case(), tmp_path)

    assert result.centroid == "0.0 nm"
    assert result.centroid_reason == ""


@pytest.mark.parametrize("device, shift, shown, passes", OFFSETS,
                         ids=[f"{device}_{shift}nm" for device, shift, _, _ in OFFSETS])
def test_one_grid_step_is_the_limit(tmp_path, device, shift, shown, passes):
    result = check(Case(groups=[Group(offset={device: shift})]), tmp_path)

    assert result.centroid == shown
    if passes:
        assert result.centroid_reason == ""
    else:
        assert result.centroid_reason.startswith(f"centroids differ by {shown} in group pair")


@pytest.mark.parametrize("worse", ["L_", "R_"])
def test_worse_group_is_found_first_or_last(tmp_path, worse):
    groups = [Group(prefix=prefix, offset={"M1": 40 if prefix == worse else 20}) for prefix in ("L_", "R_")]
    result = check(Case(groups=groups), tmp_path)

    assert result.centroid == "10.0 nm"
    assert f"centroids differ by 10.0 nm in group {worse}pair " in result.centroid_reason


def test_group_of_one_device_fails():
    with pytest.raises(Failure, match="needs two or more"):
        spread("pair", {"M1": [Place(0, 0, 1)]})


def test_device_without_units_fails():
    with pytest.raises(Failure, match="no unit of M2"):
        spread("pair", {"M1": [Place(0, 0, 1)], "M2": []})


# a mirror's three devices, the reference at the middle and its outputs 6 nm and 2 nm off it, so that the
# outputs' pair is the worst at 8 nm; once as the first pair that the check compares and once as the last
MIRRORS = {
    "worst_pair_first": {"MM1": [Place(-6, 0, 1)], "MM2": [Place(2, 0, 1)], "MM0": [Place(0, 0, 1)]},
    "worst_pair_last": {"MM0": [Place(0, 0, 1)], "MM1": [Place(-6, 0, 1)], "MM2": [Place(2, 0, 1)]},
}


@pytest.mark.parametrize("places", MIRRORS.values(), ids=MIRRORS.keys())
def test_worst_pair_of_three_devices_is_found(places):
    found = spread("mirror", places)

    assert found.distance == pytest.approx(8)
    assert {found.first, found.second} == {"MM1", "MM2"}
    assert not found.passed()
