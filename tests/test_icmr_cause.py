import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("postamp_icmr_cause", REPO / "studies" / "postamp_icmr_cause.py")
cause = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cause)


def point(vcm):
    return f"POINT {vcm} " + " ".join(["1.5e-06"] * len(cause.COLUMNS))


def test_bulk_moves_in_the_pfet_pair_only(cases):
    cells = (cases / "icmr_cause" / "pair_p2.spice").read_text()
    moved = cause.bulk_on_source(cells, 2)

    changed = [(old, new) for old, new in zip(cells.splitlines(), moved.splitlines()) if old != new]
    assert [new.split()[:5] for _, new in changed] == [
        ["XM1_1", "D1", "G1", "S", "S"], ["XM1_2", "D1", "G1", "S", "S"],
        ["XM2_1", "D2", "G2", "S", "S"], ["XM2_2", "D2", "G2", "S", "S"]]
    assert "XD_1 VDD VDD VDD VDD" in moved


@pytest.mark.parametrize("pair_units", [1, 3])
def test_bulk_on_another_unit_count_fails(cases, pair_units):
    cells = (cases / "icmr_cause" / "pair_p2.spice").read_text()
    with pytest.raises(RuntimeError, match=f"4 units of pa_pair_p moved to S, not {2 * pair_units}"):
        cause.bulk_on_source(cells, pair_units)


def test_points_in_order():
    log = "\n".join(["Note: op"] + [point(vcm) for vcm in cause.VCMS])
    rows = cause.parse_points(log)

    assert [row["vcm"] for row in rows] == cause.VCMS
    assert rows[3]["itail_unit"] == 1.5e-06


@pytest.mark.parametrize("lines, says", [
    ([point(vcm) for vcm in cause.VCMS[:-1]], "not at the 21 common modes"),
    ([point(vcm) for vcm in cause.VCMS + [5.0]], "not at the 21 common modes"),
    ([point(vcm) for vcm in reversed(cause.VCMS)], "not at the 21 common modes"),
    ([point(vcm) for vcm in cause.VCMS[:5]] + ["POINT 1.25 nan"], "garbled point"),
    ([], "not at the 21 common modes"),
])
def test_bad_points_fail(lines, says):
    with pytest.raises(RuntimeError, match=says):
        cause.parse_points("\n".join(lines))
