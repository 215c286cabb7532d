import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_passives import CapacitorCase, ResistorCase, check  # noqa: E402
from taycell.checks.balance import matched_exchanges, worst_difference  # noqa: E402
from taycell.checks.netlists import MimCapacitor, SchematicDevice, read_extraction  # noqa: E402
from taycell.errors import ToolError  # noqa: E402

CELL = "tc_balance"
BALANCED = Path(__file__).resolve().parent / "cases" / "check" / "balanced_caps.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def test_resistor_strings_pass(tmp_path):
    result = check(ResistorCase(rows=("ABBA", "BAAB")), tmp_path)

    assert (result.centroid, result.rows, result.dummies, result.checked) == ("0.0 nm", "2", "4", "end dummies, p ring")
    assert result.balance_compared == "R1P/R2P, R1_1/R2_1, R1_2/R2_2, R1_3/R2_3, R1M/R2M"
    assert result.passed(), result


def test_capacitor_array_passes(tmp_path):
    result = check(CapacitorCase(), tmp_path)

    assert (result.centroid, result.rows, result.dummies, result.checked) == ("0.0 nm", "2", "12", "dummies all round")
    assert result.balance_compared == "C1T/C2T, C1B/C2B"
    assert result.passed(), result


# dummies judged by the nets and size that the layout gives them

@pytest.mark.parametrize("nets", [("R1P", "VSS"), ("VSS", "R1P")])
def test_resistor_dummy_with_one_end_off_vss_fails(tmp_path, nets):
    result = check(ResistorCase(dummy_nets={"RD_2": nets}), tmp_path)

    assert result.structure_reason.startswith("RD_2 at the right end of row 1 is not a tied-off dummy"), \
        result.structure_reason


@pytest.mark.parametrize("length_nm", [4995, 5005])
def test_resistor_dummy_a_grid_step_off_the_unit_length_fails(tmp_path, length_nm):
    result = check(ResistorCase(dummy_length={"RD_2": length_nm}), tmp_path)

    assert result.structure_reason.startswith(f"dummy RD_2 of res_high_po_0p69 0.69/{length_nm / 1000:g} at the right "
                                              f"end of row 1 differs from the units' res_high_po_0p69 0.69/5")


def test_resistor_dummy_of_the_unit_length_on_vss_passes(tmp_path):
    result = check(ResistorCase(dummy_length={"RD_2": 5000}, dummy_nets={"RD_2": ("VSS", "VSS")}), tmp_path)

    assert result.passed(), result


# CD_5 stands left of the first row of units, and a_1# names a plate that floats
@pytest.mark.parametrize("nets", [("C1T", "VSS"), ("VSS", "C1B"), ("a_1#", "a_2#")])
def test_capacitor_dummy_with_a_plate_off_vss_fails(tmp_path, nets):
    result = check(CapacitorCase(dummy_nets={"CD_5": nets}), tmp_path)

    assert "not both on the dummy net VSS" in result.structure_reason or \
        "is not a tied-off dummy" in result.structure_reason, result.structure_reason
    assert not result.passed()


@pytest.mark.parametrize("plate_nm", [3995, 4005])
def test_capacitor_dummy_a_grid_step_off_the_unit_fails(tmp_path, plate_nm):
    result = check(CapacitorCase(dummy_plate={"CD_5": plate_nm}), tmp_path)

    assert "differs from the units'" in result.structure_reason or \
        f"beside a dummy of W/L" in result.structure_reason, result.structure_reason
    assert not result.passed()


def test_capacitor_dummy_of_the_unit_size_on_vss_passes(tmp_path):
    result = check(CapacitorCase(dummy_plate={"CD_5": 4000}, dummy_nets={"CD_5": ("VSS", "VSS")}), tmp_path)

    assert result.passed(), result


# two units of each device, so moving the first one moves its centroid by half as much
OFFSETS = [(case, device, shift, shown, shift == 10)
           for case, devices in ((ResistorCase, ("R1", "R2")), (CapacitorCase, ("C1", "C2")))
           for device in devices for shift, shown in ((10, "5.0 nm"), (20, "10.0 nm"))]


@pytest.mark.parametrize("case, device, shift, shown, passes", OFFSETS,
                         ids=[f"{device}_{shift}nm" for _, device, shift, _, _ in OFFSETS])
def test_one_grid_step_is_the_limit(tmp_path, case, device, shift, shown, passes):
    result = check(case(offset={device: shift}), tmp_path)

    assert result.centroid == shown
    if passes:
        assert result.centroid_reason == ""
    else:
        assert result.centroid_reason.startswith(f"centroids differ by {shown} in group "), result.centroid_reason


FAULTS = [
    ("resistor_row_without_end_dummy", ResistorCase(drop_right_dummy=True),
     "no tied-off dummy at the right end of row 1"),
    ("resistor_string_outside_any_ring", ResistorCase(ring=False), "no closed tap ring around group res"),
    ("capacitor_on_the_right_edge", CapacitorCase(drop=("right",)),
     "C1 has a unit at 14.000, 8.000 um with nothing on its right, on the edge of the array"),
    ("capacitor_on_the_bottom_edge", CapacitorCase(drop=("bottom",)),
     "C2 has a unit at 8.000, 8.000 um with nothing on its bottom, on the edge of the array"),
]


@pytest.mark.parametrize("case, reason", [fault[1:] for fault in FAULTS], ids=[fault[0] for fault in FAULTS])
def test_structure_fault_fails(tmp_path, case, reason):
    result = check(case, tmp_path)

    assert result.structure_reason.startswith(reason), result.structure_reason
    assert not result.passed()


# the array's pitch is 6 um; a column moved off it fails as off the pitch, and past 1.5 pitches its
# neighbours count as missing too
@pytest.mark.parametrize("channel, reason", [
    (5, "unit C1_2 lies 5 nm off the pitch of row 1 (6.000 um)"),
    (2900, "unit C1_2 lies 2900 nm off the pitch of row 1 (6.000 um)"),
    (3100, "C2 has a unit at 8.000, 8.000 um with nothing on its right"),
], ids=["5nm", "8.9um", "9.1um"])
def test_column_off_the_pitch_fails(tmp_path, channel, reason):
    result = check(CapacitorCase(channel_nm=channel), tmp_path)

    assert result.structure_reason.startswith(reason), result.structure_reason


def test_middle_dummy_of_a_resistor_row_passes(tmp_path):
    result = check(ResistorCase(rows=("AB.BA",)), tmp_path)

    assert (result.rows, result.dummies, result.structure_reason) == ("1", "3", "")


MIDDLE_DUMMY_FAULTS = [
    ("left_out_of_the_layout", ResistorCase(rows=("AB.BA",), undrawn=("RD_2",)),
     "row 1 has 1 empty place on its pitch between R2_1 and R2_2, with no unit, dummy or tap column"),
    ("left_out_of_both_views", ResistorCase(rows=("AB BA",)),
     "row 1 has 1 empty place on its pitch between R2_1 and R2_2, with no unit, dummy or tap column"),
]


@pytest.mark.parametrize("case, reason", [fault[1:] for fault in MIDDLE_DUMMY_FAULTS],
                         ids=[fault[0] for fault in MIDDLE_DUMMY_FAULTS])
def test_missing_middle_dummy_fails(tmp_path, case, reason):
    result = check(case, tmp_path)

    assert result.structure_reason.startswith(reason), result.structure_reason


def capacitor(name, units, top, bottom, matched="cap"):
    made = [MimCapacitor(f"X{name}_{index}", MIM, 4, 4, top, bottom) for index in range(1, units + 1)]
    return SchematicDevice(name, made, matched)


CAPACITORS = [capacitor("C1", 2, "C1T", "C1B"), capacitor("C2", 2, "C2T", "C2B"),
              capacitor("CD", 1, "VSS", "VSS", matched="")]


def worst(folder, changes=None):
    """The balanced pair with some capacitors set to new values, given as {"NET NET": farads}."""
    text = BALANCED.read_text()
    for nets, value in (changes or {}).items():
        text, count = re.subn(rf"^(C\w+ {nets}) \S+$", rf"\g<1> {value}", text, flags=re.MULTILINE)
        assert count == 1, nets
    path = folder / f"{CELL}.spice"
    path.write_text(text)
    return worst_difference(CAPACITORS, read_extraction(path, CELL), path)


def test_balanced_capacitors_pass(tmp_path):
    found = worst(tmp_path)

    assert [exchange.text(CAPACITORS) for exchange in matched_exchanges(CAPACITORS)] == ["C1T/C2T, C1B/C2B"]
    assert found.passed()
    assert found.difference == pytest.approx(0)


# the bottom plates have 20 fF to VSS, so 5 % is past the floor
SHARE_CASES = [
    ("C1B VSS", "2.103e-14", "4.9", True),
    ("C1B VSS", "2.1075e-14", "5.1", False),
    ("C2B VSS", "2.103e-14", "4.9", True),
    ("C2B VSS", "2.1075e-14", "5.1", False),
]


@pytest.mark.parametrize("capacitor, value, percent, passes", SHARE_CASES,
                         ids=[f"{case[0].split()[0]}_{case[2]}pc" for case in SHARE_CASES])
def test_five_percent_is_the_limit(tmp_path, capacitor, value, percent, passes):
    found = worst(tmp_path, {capacitor: value})

    assert found.where() == "C1B, C2B to VSS"
    assert f"{found.percent:.1f}" == percent
    assert found.passed() == passes


def test_top_is_compared_with_top(tmp_path):
    # C1T to C2B against C1B to C2T, which the exchange pairs
    found = worst(tmp_path, {"C1T C2B": "8e-16"})

    assert found.values() == "C1T to C2B 0.80 fF, C2T to C1B 0.20 fF"
    assert not found.passed()


BAD_CARDS = [
    ("resistor_without_body", "X0 r1_1 R1M sky130_fd_pr__res_high_po_0p69 l=5",
     "is not a res_high_po card with three pins and l"),
    ("resistor_without_length", "X0 r1_1 R1M VSS sky130_fd_pr__res_high_po_0p69",
     "is not a res_high_po card with three pins and l"),
    ("resistor_of_another_width", "X0 r1_1 R1M VSS sky130_fd_pr__res_high_po_0p69 w=1.41 l=5",
     "gives sky130_fd_pr__res_high_po_0p69 w=1.41, and the model is 0.69 um wide"),
    ("resistor_of_another_model", "X0 r1_1 R1M VSS sky130_fd_pr__res_xhigh_po_0p69 l=5",
     "is a resistor of model sky130_fd_pr__res_xhigh_po_0p69, and the checks read"),
    ("capacitor_without_width", "X0 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=4",
     "is not a cap_mim_m3_1 card with two pins, w and l"),
    ("capacitor_of_another_model", "X0 C1T C1B sky130_fd_pr__cap_mim_m4_2 l=4 w=4",
     "is a capacitor of model sky130_fd_pr__cap_mim_m4_2, and the checks read"),
    ("capacitor_of_two", "X0 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=4 w=4 m=2",
     "gives X0 m=2, and every unit must be an instance of its own"),
    ("capacitor_garbled_length", "X0 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=4x w=4",
     "gives l that is not a number"),
]


@pytest.mark.parametrize("card, reason", [bad[1:] for bad in BAD_CARDS], ids=[bad[0] for bad in BAD_CARDS])
def test_card_not_understood_fails(tmp_path, card, reason):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(BALANCED.read_text().replace("X0 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=4 w=4", card))

    with pytest.raises(ToolError, match=f"line 3 of {re.escape(str(path))} {re.escape(reason)}"):
        read_extraction(path, CELL)


@pytest.mark.parametrize("card, reason", [
    ("XR1_1 R1_1 R1P sky130_fd_pr__res_high_po_0p69 L=5 mult=1 m=1", "is not a res_high_po card with three pins"),
    ("XR1_1 R1_1 R1P VSS sky130_fd_pr__res_high_po_0p69 L=5 mult=2 m=2", "gives XR1_1 m=2"),
    ("XR1_1 R1_2 R1P VSS sky130_fd_pr__res_high_po_0p69 L=5 mult=1 m=1",
     "the units of R1 differ in their nets and do not form one series string"),
], ids=["two_pins", "two_in_parallel", "not_a_string"])
def test_schematic_card_not_understood_fails_every_check(tmp_path, card, reason):
    result = check(ResistorCase(card=card), tmp_path)

    for found in (result.centroid_reason, result.structure_reason, result.balance_reason):
        assert reason in found, found
