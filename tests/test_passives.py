from fractions import Fraction

import pytest

from taycell.errors import ParameterError
from taycell.primitives.capacitors import Capacitor, CapacitorArray
from taycell.primitives.string import Resistor, ResistorString, assign_tracks, chains


def pair_string(first, second, device="res_high_po_0p69", l_um=10):
    return ResistorString(name="tc_case_string", device=device, l_um=l_um,
                          resistors=(Resistor("R1", first, "R1P", "R1M"), Resistor("R2", second, "R2P", "R2M")))


def pair_array(first, second, rows=1):
    return CapacitorArray(name="tc_case_array", w_um=5, l_um=5, rows=rows,
                          capacitors=(Capacitor("C1", first, "C1T", "C1B"), Capacitor("C2", second, "C2T", "C2B")))


def centres(row):
    return {letter: Fraction(sum(index for index, found in enumerate(row) if found == letter), row.count(letter))
            for letter in set(row)}


@pytest.mark.parametrize("units", [4, 8, 32])
def test_string_resistors_share_the_middle(units):
    row = pair_string(units, units).pattern()
    assert set(centres(row).values()) == {Fraction(len(row) - 1, 2)}


def test_largest_string_is_placed_and_the_next_is_refused():
    assert len(pair_string(32, 32).pattern()) == 64
    with pytest.raises(ParameterError) as caught:
        pair_string(36, 36)
    assert caught.value.parameter == "resistors"


@pytest.mark.parametrize("first, second", [(2, 2), (3, 5), (0, 4), (-4, 4)])
def test_string_counts_that_cannot_share_a_centroid_are_refused(first, second):
    with pytest.raises(ParameterError) as caught:
        pair_string(first, second)
    assert caught.value.parameter == "resistors"


def test_string_refuses_a_short_unit_and_a_transistor():
    with pytest.raises(ParameterError) as caught:
        pair_string(4, 4, l_um=0.49)
    assert caught.value.parameter == "l"
    with pytest.raises(ParameterError) as caught:
        pair_string(4, 4, device="nfet_g5v0d10v5")
    assert caught.value.parameter == "device"
    with pytest.raises(ParameterError) as caught:
        pair_string(4, 4, device="res_made_up")
    assert caught.value.parameter == "device"


def test_mirrored_chains_are_mirror_images_with_both_ends_on_their_side():
    string = pair_string(8, 8)
    row = string.pattern()
    order = chains(row, string.resistors)
    last = len(row) - 1
    assert order["R2"] == [last - column for column in order["R1"]]
    assert max(order["R1"][0], order["R1"][-1]) < len(row) // 2


def test_a_segment_and_its_mirror_share_a_track_unless_they_meet():
    tracks = assign_tracks({"a": (0, 1000), "b": (9000, 10000), "c": (4000, 6500), "d": (3500, 6000)}, 10000)
    assert tracks["a"] == tracks["b"]
    assert tracks["c"] != tracks["d"]


def test_string_schematic_has_one_unit_per_instance_with_the_kit_pins():
    cell = pair_string(4, 4).cell()
    units = [unit for device in cell.devices for unit in device.unit_names()]
    assert len(units) == len(set(units)) == 10
    assert {tuple(device.pins()) for device in cell.devices} == {("P", "M", "B")}
    chain = [device for device in cell.devices if device.name == "R1"]
    assert [device.net("P") for device in chain] == ["R1P", "R1_1", "R1_2", "R1_3"]
    assert [device.net("M") for device in chain] == ["R1_1", "R1_2", "R1_3", "R1M"]


def test_array_capacitors_share_the_middle_and_mirror_into_each_other():
    row = pair_array(16, 16, rows=4).pattern()
    assert row == "ABBABAAB"
    assert row[::-1].translate(str.maketrans("AB", "BA")) == row


@pytest.mark.parametrize("first, second, rows, parameter", [
    (16, 12, 4, "capacitors"), (4, 4, 3, "rows"), (2, 2, 1, "capacitors"), (0, 0, 1, "capacitors"),
])
def test_array_refusals(first, second, rows, parameter):
    with pytest.raises(ParameterError) as caught:
        pair_array(first, second, rows)
    assert caught.value.parameter == parameter


def test_array_schematic_has_one_unit_per_instance_with_the_kit_pins():
    cell = pair_array(4, 4).cell()
    assert {tuple(device.pins()) for device in cell.devices} == {("c0", "c1")}
    assert sum(device.units for device in cell.devices if not device.dummy) == 8
    assert next(device for device in cell.devices if device.dummy).units == 2 * 10 + 2 * 1
