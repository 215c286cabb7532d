import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "check"))

from drawn_cases import Case, check, write_case  # noqa: E402
from taycell.checks import Failure  # noqa: E402
from taycell.checks.balance import matched_exchanges, unpaired_groups, worst_difference  # noqa: E402
from taycell.checks.run import Result, check_balance  # noqa: E402
from taycell.checks.netlists import SchematicDevice, Transistor, read_extraction  # noqa: E402
from taycell.errors import ToolError  # noqa: E402

CELL = "tc_balance"
BALANCED = Path(__file__).resolve().parent / "cases" / "check" / "balanced_pair.spice"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def device(name, units, d, g, s, matched="pair"):
    made = [Transistor(f"X{name}_{index}", MODEL, 5, 1, d, g, s, "VSS") for index in range(1, units + 1)]
    return SchematicDevice(name, made, matched)


PAIR = [device("M1", 2, "D1", "G1", "S"), device("M2", 2, "D2", "G2", "S"),
        device("MD", 2, "VSS", "VSS", "VSS", matched="")]


def netlist(folder, changes=None, text=None):
    """The balanced pair with some capacitors set to new values, given as {"NET NET": farads}."""
    text = BALANCED.read_text() if text is None else text
    for nets, value in (changes or {}).items():
        text, count = re.subn(rf"^(C\w+ {nets}) \S+$", rf"\g<1> {value}", text, flags=re.MULTILINE)
        assert count == 1, nets
    path = folder / f"{CELL}.spice"
    path.write_text(text)
    return path


def worst(folder, changes=None, schematic=PAIR, text=None):
    path = netlist(folder, changes, text)
    return worst_difference(schematic, read_extraction(path, CELL), path)


def test_balanced_pair_passes_through_the_exchange(tmp_path):
    # D1 to G1 is 5 fF and D2 to G1 0.2 fF, so only the exchanged comparison balances
    found = worst(tmp_path)

    assert found.passed()
    assert found.difference == pytest.approx(0)


# (capacitor, value, nets shown, percent shown, passes)
SHARE_CASES = [
    ("D1 S", "9.51e-14", "D1, D2 to S", "4.9", True),
    ("D1 S", "9.49e-14", "D1, D2 to S", "5.1", False),
    ("D2 S", "9.51e-14", "D1, D2 to S", "4.9", True),
    ("D2 S", "9.49e-14", "D1, D2 to S", "5.1", False),
]

# D1 and D2 have 2.00 fF to VSS
FLOOR_CASES = [
    ("D1 VSS", "2.49e-15", "0.49", True),
    ("D1 VSS", "2.51e-15", "0.51", False),
    ("D2 VSS", "2.49e-15", "0.49", True),
    ("D2 VSS", "2.51e-15", "0.51", False),
]


@pytest.mark.parametrize("capacitor, value, nets, percent, passes", SHARE_CASES,
                         ids=[f"{case[0].split()[0]}_{case[3]}pc" for case in SHARE_CASES])
def test_five_percent_is_the_limit(tmp_path, capacitor, value, nets, percent, passes):
    found = worst(tmp_path, {capacitor: value})

    assert found.where() == nets
    assert f"{found.percent:.1f}" == percent
    assert found.passed() == passes


@pytest.mark.parametrize("capacitor, value, shown, passes", FLOOR_CASES,
                         ids=[f"{case[0].split()[0]}_{case[2]}fF" for case in FLOOR_CASES])
def test_half_a_femtofarad_is_the_floor(tmp_path, capacitor, value, shown, passes):
    found = worst(tmp_path, {capacitor: value})

    assert found.where() == "D1, D2 to VSS"
    assert f"{found.difference:.2f}" == shown
    assert found.passed() == passes


@pytest.mark.parametrize("capacitor, values", [("D2 G1", "D1 to G2 0.20 fF, D2 to G1 0.80 fF"),
                                               ("D1 G2", "D1 to G2 0.80 fF, D2 to G1 0.20 fF")])
def test_crossed_terminals_are_compared_through_the_exchange(tmp_path, capacitor, values):
    found = worst(tmp_path, {capacitor: "8e-16"})

    assert found.values() == values
    assert not found.passed()


# 10 fF off on D against 1.5 fF off on G (scores 2 and 3), then 20 fF against 0.6 fF (4 and 1.2)
@pytest.mark.parametrize("changes, nets", [({"D1 S": "9e-14", "G1 VSS": "4.5e-15"}, "G1, G2 to VSS"),
                                           ({"D1 S": "8e-14", "G1 VSS": "3.6e-15"}, "D1, D2 to S")],
                         ids=["worse_on_g", "worse_on_d"])
def test_worst_difference_is_found_on_either_pair(tmp_path, changes, nets):
    found = worst(tmp_path, changes)

    assert found.where() == nets
    assert not found.passed()


def test_totals_are_compared(tmp_path):
    # 6.37 fF more on D1, spread over four neighbours so that each stays within its own limit
    changes = {"D1 G2": "6.9e-16", "D1 VSS": "2.49e-15", "D1 G1": "5.49e-15", "D1 S": "1.049e-13"}
    found = worst(tmp_path, changes)

    assert found.where() == "D1, D2 total"
    assert not found.passed()


def mirror(units, w=8, l=4, cascode_l=1):
    """A cascode mirror with branch k of units[k] units: MMk under MCk, branch 0 the reference."""
    devices = []
    for branch, count in enumerate(units):
        made = [Transistor(f"XMM{branch}_{index}", MODEL, w, l, f"X{branch}", "IREF", "VSS", "VSS")
                for index in range(1, count + 1)]
        devices.append(SchematicDevice(f"MM{branch}", made, "mirror"))
    for branch, count in enumerate(units):
        drain = "IREF" if branch == 0 else f"OUT{branch}"
        made = [Transistor(f"XMC{branch}_{index}", MODEL, w, cascode_l, drain, "VCASC", f"X{branch}", "VSS")
                for index in range(1, count + 1)]
        devices.append(SchematicDevice(f"MC{branch}", made, "cascode"))
    for name, length in (("MDM", l), ("MDC", cascode_l)):
        made = [Transistor(f"X{name}_{index}", MODEL, w, length, "VSS", "VSS", "VSS", "VSS") for index in (1, 2)]
        devices.append(SchematicDevice(name, made, ""))
    return devices


MIRRORS = {"1_2_2": mirror([1, 2, 2]), "1_1_1": mirror([2, 2, 2])}
BALANCED_MIRROR = BALANCED.parent / "balanced_mirror.spice"

# OUT1 and OUT2 have 20 fF to VSS, so 5 % is past the floor
MIRROR_CASES = [
    ("OUT1 VSS", "2.103e-14", "4.9", True),
    ("OUT1 VSS", "2.1075e-14", "5.1", False),
    ("OUT2 VSS", "2.103e-14", "4.9", True),
    ("OUT2 VSS", "2.1075e-14", "5.1", False),
]


@pytest.mark.parametrize("schematic", MIRRORS.values(), ids=MIRRORS.keys())
def test_mirror_compares_the_outputs_only(tmp_path, schematic):
    exchanges = matched_exchanges(schematic)
    found = worst(tmp_path, schematic=schematic, text=BALANCED_MIRROR.read_text())

    assert [exchange.text(schematic) for exchange in exchanges] == ["X1/X2, OUT1/OUT2"]
    assert found.passed()
    assert found.difference == pytest.approx(0)


@pytest.mark.parametrize("schematic", MIRRORS.values(), ids=MIRRORS.keys())
@pytest.mark.parametrize("capacitor, value, percent, passes", MIRROR_CASES,
                         ids=[f"{case[0].split()[0]}_{case[2]}pc" for case in MIRROR_CASES])
def test_mirror_output_limit(tmp_path, schematic, capacitor, value, percent, passes):
    found = worst(tmp_path, {capacitor: value}, schematic, BALANCED_MIRROR.read_text())

    assert found.where() == "OUT1, OUT2 to VSS"
    assert f"{found.percent:.1f}" == percent
    assert found.passed() == passes


def test_inner_nets_are_found_in_any_case(tmp_path):
    # x1 to VSS 10 fF against x2 8 fF, with the schematic's X1 and X2
    found = worst(tmp_path, {"VSS x1": "1e-14"}, MIRRORS["1_2_2"], BALANCED_MIRROR.read_text())

    assert found.values() == "X1 to VSS 10.00 fF, X2 to VSS 8.00 fF"
    assert not found.passed()


ONE_TO_ONE = mirror([2, 2])
BALANCED_ONE_TO_ONE = BALANCED.parent / "balanced_mirror_1_1.spice"


def one_to_one(folder, changes=None):
    return worst(folder, changes, ONE_TO_ONE, BALANCED_ONE_TO_ONE.read_text())


def test_one_to_one_mirror_compares_the_midpoints(tmp_path):
    # x0 to IREF is 11.8 fF against x1 to OUT1 5.8 fF, which balance only as one neighbour with OUT1 and IREF
    exchanges = matched_exchanges(ONE_TO_ONE)
    found = one_to_one(tmp_path)

    assert [(exchange.text(ONE_TO_ONE), exchange.joined) for exchange in exchanges] == [("X0/X1", (("IREF", "OUT1"),))]
    assert found.passed()
    assert found.difference == pytest.approx(0)


# x0 and x1 have 14.4 fF to IREF and OUT1 together, so 5 % is past the floor
ONE_TO_ONE_CASES = [
    ("OUT1 x1", "6.542e-15", "X0 to IREF+OUT1 14.40 fF, X1 to IREF+OUT1 15.14 fF", "4.9", True),
    ("OUT1 x1", "6.574e-15", "X0 to IREF+OUT1 14.40 fF, X1 to IREF+OUT1 15.17 fF", "5.1", False),
    ("IREF x0", "1.2542e-14", "X0 to IREF+OUT1 15.14 fF, X1 to IREF+OUT1 14.40 fF", "4.9", True),
    ("IREF x0", "1.2574e-14", "X0 to IREF+OUT1 15.17 fF, X1 to IREF+OUT1 14.40 fF", "5.1", False),
]

# both midpoints have 2.4 fF to VCASC
ONE_TO_ONE_FLOOR_CASES = [
    ("VCASC x0", "2.89e-15", "0.49", True),
    ("VCASC x0", "2.91e-15", "0.51", False),
    ("VCASC x1", "2.89e-15", "0.49", True),
    ("VCASC x1", "2.91e-15", "0.51", False),
]


@pytest.mark.parametrize("capacitor, value, values, percent, passes", ONE_TO_ONE_CASES,
                         ids=["output_4.9pc", "output_5.1pc", "reference_4.9pc", "reference_5.1pc"])
def test_one_to_one_drain_coupling_limit(tmp_path, capacitor, value, values, percent, passes):
    found = one_to_one(tmp_path, {capacitor: value})

    assert found.where() == "X0, X1 to IREF+OUT1"
    assert found.values() == values
    assert f"{found.percent:.1f}" == percent
    assert found.passed() == passes


@pytest.mark.parametrize("capacitor, value, shown, passes", ONE_TO_ONE_FLOOR_CASES,
                         ids=[f"{case[0].split()[1]}_{case[2]}fF" for case in ONE_TO_ONE_FLOOR_CASES])
def test_one_to_one_midpoint_floor(tmp_path, capacitor, value, shown, passes):
    found = one_to_one(tmp_path, {capacitor: value})

    assert found.where() == "X0, X1 to VCASC"
    assert f"{found.difference:.2f}" == shown
    assert found.passed() == passes


def test_one_to_one_drains_are_not_compared_with_each_other(tmp_path):
    # OUT1 to VSS at 30 fF against IREF's 19 fF, which holds the gate wiring too
    found = one_to_one(tmp_path, {"OUT1 VSS": "3e-14"})

    assert found.passed()
    assert "IREF," not in found.where() and "OUT1," not in found.where()


@pytest.mark.parametrize("changes, reason", [
    ({}, ""),
    ({"OUT1 x1": "6.574e-15"}, "wiring differs: X0 to IREF+OUT1 14.40 fF, X1 to IREF+OUT1 15.17 fF (limit 0.76 fF)"),
], ids=["balanced", "output_5.1pc"])
def test_one_to_one_mirror_column(tmp_path, changes, reason):
    path = netlist(tmp_path, changes, text=BALANCED_ONE_TO_ONE.read_text())
    record = SimpleNamespace(schematic=ONE_TO_ONE, extraction=read_extraction(path, CELL), extraction_path=path)
    result = Result("tc_mirror")

    check_balance(record, result)

    assert result.balance_compared == "X0/X1 with IREF+OUT1 as one neighbour"
    assert result.balance_reason == reason


ONE_TO_ONE_BAD = [
    ("missing", None, ToolError, "no netlist "),
    ("truncated", lambda text: text[:text.index("Cw7 ")], ToolError, "is truncated"),
    ("unlabelled_midpoint", lambda text: text.replace("x1", "a_900_n300#"), Failure,
     "never names net X1 of groups mirror, cascode"),
    ("unlabelled_output", lambda text: text.replace("OUT1", "a_1700_n300#"), Failure,
     "never names net OUT1 of groups mirror, cascode"),
    ("no_capacitors", lambda text: re.sub(r"^Cw.*\n", "", text, flags=re.MULTILINE), Failure,
     "lists no wiring capacitors"),
    ("capacitance_garbled", lambda text: text.replace("Cw8 OUT1 x1 5.8e-15", "Cw8 OUT1 x1 5.8e-15x"), ToolError,
     "is a capacitor without a value in F"),
]


@pytest.mark.parametrize("edit, error, reason", [bad[1:] for bad in ONE_TO_ONE_BAD],
                         ids=[bad[0] for bad in ONE_TO_ONE_BAD])
def test_one_to_one_mirror_bad_netlist_fails(tmp_path, edit, error, reason):
    path = tmp_path / f"{CELL}.spice"
    if edit is not None:
        path.write_text(edit(BALANCED_ONE_TO_ONE.read_text()))

    with pytest.raises(error, match=re.escape(reason)):
        worst_difference(ONE_TO_ONE, read_extraction(path, CELL), path)


@pytest.mark.parametrize("units", [[1, 2], [1, 4], [2, 1]], ids=["1_2", "1_4", "2_1"])
def test_mirror_with_one_output_has_no_paired_nets(tmp_path, units):
    schematic = mirror(units)

    assert matched_exchanges(schematic) == []
    assert unpaired_groups(schematic) == ["mirror", "cascode"]
    assert worst(tmp_path, schematic=schematic, text=BALANCED_MIRROR.read_text()) is None


def test_mirror_with_one_output_passes_its_column(tmp_path):
    path = netlist(tmp_path, text=BALANCED_MIRROR.read_text())
    record = SimpleNamespace(schematic=mirror([1, 2]), extraction=read_extraction(path, CELL), extraction_path=path)
    result = Result("tc_mirror")

    check_balance(record, result)

    assert (result.balance_reason, result.balance, result.balance_nets) == ("", "-", "no paired nets")
    assert result.balance_compared == "none in group mirror, none in group cascode"


def test_pairs_of_one_group_are_compared_beside_a_group_with_none(tmp_path):
    # the pair balances, and D1 to S 5.1 % over D2 fails while the unpaired M3 and M4 are not compared
    schematic = PAIR + [device("M3", 2, "D3", "G3", "S", matched="other"),
                        device("M4", 4, "D4", "G4", "S", matched="other")]
    found = worst(tmp_path, {"D1 S": "9.49e-14"}, schematic=schematic)

    assert unpaired_groups(schematic) == ["other"]
    assert found.where() == "D1, D2 to S"
    assert not found.passed()


def test_exchange_that_moves_a_dummy_is_refused():
    # a dummy on G1 alone would become a dummy on G2, which the schematic lacks
    schematic = PAIR + [device("ME", 2, "VSS", "G1", "VSS", matched="")]

    with pytest.raises(Failure, match="would turn ME into 2 units of"):
        matched_exchanges(schematic)


def test_devices_with_other_unit_counts_are_not_paired(tmp_path):
    # M3 would pair D3 with D1, which the netlist never names
    schematic = PAIR + [device("M3", 4, "D3", "G3", "S")]
    found = worst(tmp_path, schematic=schematic)

    assert found.passed()


@pytest.mark.parametrize("schematic, reason", [
    ([device("M1", 2, "D1", "G1", "S", matched=""), device("M2", 2, "D2", "G2", "S", matched="")],
     "the schematic names no matched group"),
    # a 1:1 mirror without cascodes, which leaves nothing besides the diode pair to compare
    ([device("M1", 2, "G1", "G1", "S"), device("M2", 2, "D2", "G1", "S")],
     "M1 and M2 share net G1 on one terminal and pair it with D2 on d"),
    ([device("M1", 2, "D1", "D1", "S"), device("M2", 2, "D2", "G2", "S")],
     "M1 and M2 pair net D1 with both D2 and G2"),
], ids=["no_group", "shared_and_paired", "one_side_diode"])
def test_group_without_a_pair_to_compare_fails(tmp_path, schematic, reason):
    with pytest.raises(Failure, match=re.escape(reason)):
        worst(tmp_path, schematic=schematic)


BAD_NETLISTS = [
    ("truncated", lambda text: text[:text.index("Cw7 D2 S") + 6], ToolError, "is truncated"),
    ("unlabelled_nets", lambda text: text.replace("D1", "a_1200_n400#").replace("D2", "a_3600_n400#"),
     Failure, "never names net D1 of group pair"),
    ("no_capacitors", lambda text: re.sub(r"^Cw.*\n", "", text, flags=re.MULTILINE), Failure,
     "lists no wiring capacitors"),
    ("capacitance_garbled", lambda text: text.replace("Cw3 D1 S 1e-13", "Cw3 D1 S 1e-13x"), ToolError,
     "is a capacitor without a value in F"),
]


@pytest.mark.parametrize("edit, error, reason", [bad[1:] for bad in BAD_NETLISTS], ids=[bad[0] for bad in BAD_NETLISTS])
def test_bad_netlist_fails(tmp_path, edit, error, reason):
    with pytest.raises(error, match=re.escape(reason)):
        worst(tmp_path, text=edit(BALANCED.read_text()))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ToolError, match="no netlist "):
        read_extraction(tmp_path / f"{CELL}.spice", CELL)


@pytest.mark.parametrize("extracted, reason", [("missing", "no netlist "), ("truncated", "is truncated")])
def test_cell_without_a_good_extraction_fails(tmp_path, extracted, reason):
    result = check(Case(extracted=extracted), tmp_path)

    assert result.balance == "-"
    assert reason in result.balance_reason
    assert not result.passed()


def test_command_prints_the_third_table_and_fails_on_wiring(taycell, cases, tmp_path):
    folders = write_case(Case(), tmp_path)
    extracted = folders["extracted"] / "tc_check.spice"
    text = extracted.read_text()
    extracted.write_text(text.replace(".ends", "Cw1 D2 VSS 1.5e-16\nCw2 D1 S 2.83e-14\nCw3 D2 S 2.22e-14\n.ends"))

    options = [option for name, path in folders.items() for option in (f"--{name}", path)]
    done = taycell("check", "tc_check", "--gallery", cases / "check" / "gallery.toml", *options)

    assert done.returncode == 1, done.stdout + done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("tc_check ")]
    assert len(rows) == 3
    assert rows[0].endswith("pass") and rows[1].endswith("pass")
    assert "FAIL wiring differs: D1 to S 28.30 fF, D2 to S 22.20 fF" in rows[2]


# two pairs of one group turned about one centre: M1 lies beside M3 and M2 beside M4, 1 fF each
TWO_PAIRS = [device("M1", 2, "D1", "G1", "S"), device("M2", 2, "D2", "G2", "S"),
             device("M3", 4, "D3", "G3", "S"), device("M4", 4, "D4", "G4", "S"),
             device("MD", 2, "VSS", "VSS", "VSS", matched="")]
TWO_PAIRS_TEXT = BALANCED.read_text().replace(".ends tc_balance", """\
X6 D3 G3 S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X7 D4 G4 S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Cw15 D1 D3 1e-15
Cw16 D2 D4 1e-15
Cw17 D3 VSS 2e-15
Cw18 D4 VSS 2e-15
.ends tc_balance""")


def test_pairs_of_one_group_are_exchanged_together(tmp_path):
    exchanges = matched_exchanges(TWO_PAIRS)
    found = worst(tmp_path, schematic=TWO_PAIRS, text=TWO_PAIRS_TEXT)

    assert [exchange.text(TWO_PAIRS) for exchange in exchanges] == ["D1/D2, G1/G2, D3/D4, G3/G4"]
    assert found.passed()
    assert found.difference == pytest.approx(0)


@pytest.mark.parametrize("nets", ["D1 D3", "D2 D4"])
def test_pairs_exchanged_together_still_see_a_difference(tmp_path, nets):
    found = worst(tmp_path, {nets: "1.6e-15"}, schematic=TWO_PAIRS, text=TWO_PAIRS_TEXT)

    assert found.where() in ("D1 to D3, D2 to D4", "D3 to D1, D4 to D2")
    assert found.difference == pytest.approx(0.6)
    assert not found.passed()


def test_pairs_of_two_groups_are_not_exchanged_together():
    schematic = [device("M1", 2, "D1", "G1", "S"), device("M2", 2, "D2", "G2", "S"),
                 device("M3", 4, "D3", "G3", "S", matched="other"), device("M4", 4, "D4", "G4", "S", matched="other")]

    assert [exchange.text(schematic) for exchange in matched_exchanges(schematic)] == ["D1/D2, G1/G2", "D3/D4, G3/G4"]
