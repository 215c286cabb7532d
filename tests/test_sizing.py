import importlib.util
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "blocks/postamp/sizes.toml"


def load_sizing():
    spec = importlib.util.spec_from_file_location("sizing", ROOT / "blocks/postamp/sizing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sizing = load_sizing()


@pytest.fixture(scope="module")
def sized():
    return sizing.size(os.environ["PDK_ROOT"])


# well current hazard

def test_pfet_of_two_um_that_sees_two_volts_is_refused():
    devices = {"MX": sizing.Unit(sizing.PFET, 10, 2, 1, 2.0)}
    with pytest.raises(sizing.SizingError, match="MX: pfet of L 2 um sees up to 2 V"):
        sizing.check_well_hazard(devices)


def test_pfet_of_four_um_that_sees_two_volts_passes():
    sizing.check_well_hazard({"MX": sizing.Unit(sizing.PFET, 10, 4, 1, 2.0)})


def test_hazard_bounds_and_voltage():
    sizing.check_well_hazard({"MX": sizing.Unit(sizing.PFET, 10, 1, 1, 4.5)})
    sizing.check_well_hazard({"MX": sizing.Unit(sizing.PFET, 10, 2, 1, 1.0)})
    sizing.check_well_hazard({"MX": sizing.Unit(sizing.NFET, 10, 2, 1, 4.5)})
    with pytest.raises(sizing.SizingError):
        sizing.check_well_hazard({"MX": sizing.Unit(sizing.PFET, 10, 1.01, 1, 1.01)})
    with pytest.raises(sizing.SizingError):
        sizing.check_well_hazard({"MX": sizing.Unit(sizing.PFET, 10, 3.99, 1, 1.01)})


def test_written_sizes_hold_no_pfet_in_the_hazard():
    """Every pfet of the committed sizes file: plain devices with the voltage the analysis gives them, and
    the pfets of the placed cells, whose cascodes and pairs can see more than 1 V."""
    cells = tomllib.loads(SIZES.read_text())["cell"]
    block = next(cell for cell in cells if cell["primitive"] == "postamp")
    across = sizing.plain_devices(1)
    plain = {name: sizing.Unit(sizing.PFET if values["device"] == "pfet_g5v0d10v5" else sizing.NFET,
                               values["w"], values["l"], values["units"], across[name].across_v)
             for name, values in block["devices"].items()}
    sizing.check_well_hazard(plain)
    placed = {}
    for cell in cells:
        if cell.get("device") == "pfet_g5v0d10v5":
            placed[cell["name"]] = sizing.Unit(sizing.PFET, cell["w"], cell["l"], 1, sizing.VDD)
            if "cascode_l" in cell:
                placed[cell["name"] + " cascode"] = sizing.Unit(sizing.PFET, cell["cascode_w"], cell["cascode_l"],
                                                                1, sizing.VDD)
    # the top mirror units sit within half a volt of VDD, under their cascodes
    placed["pa_top"] = replace_across(placed["pa_top"], 0.6)
    sizing.check_well_hazard(placed)


def replace_across(unit, volts):
    return sizing.Unit(unit.device, unit.w, unit.l, unit.units, volts)


# budget

def test_budget_that_the_supply_row_cannot_hold_is_refused():
    design = sizing.Design(budget=dict(bias=20e-6, tail=10e-6, summing=40e-6, output=120e-6))
    with pytest.raises(sizing.SizingError, match=r"supply current \d+\.\d uA at \w+ is over the 150 uA"):
        sizing.size(os.environ["PDK_ROOT"], design=design)


def test_plan_budget_is_held(sized):
    _, results = sized
    typical = next(figures for figures in results if figures.corner == "tt")
    assert typical.idd_a <= sum(sizing.BUDGET.values())
    assert typical.offset_v <= sizing.OFFSET_BUDGET
    assert min(figures.pm_deg for figures in results) >= sizing.PM_TARGET


def test_committed_sizes_are_the_analysis(sized, tmp_path):
    design, _ = sized
    assert sizing.sizes_text(design) == SIZES.read_text()


# worst corner

def figures(corner, width):
    return sizing.Figures(corner, 0, 0, 0, 0, 0, 0, 0, 0, 0, {}, {}, width, 0, 0, {})


def test_worst_is_found_first_and_last():
    assert sizing.worst([figures("a", 5.0), figures("b", 1.0), figures("c", 2.0)], "output_p_w_cross_um",
                        largest=True) == (5.0, "a")
    assert sizing.worst([figures("a", 1.0), figures("b", 2.0), figures("c", 5.0)], "output_p_w_cross_um",
                        largest=True) == (5.0, "c")
    assert sizing.worst([figures("a", 1.0), figures("b", 2.0), figures("c", 5.0)], "output_p_w_cross_um",
                        largest=False) == (1.0, "a")
    assert sizing.worst([figures("a", 5.0), figures("b", 2.0), figures("c", 1.0)], "output_p_w_cross_um",
                        largest=False) == (1.0, "c")


# the pole model against the same values as a circuit

def test_pole_model_matches_an_ac_run_of_the_macromodel(sized, tmp_path):
    _, results = sized
    typical = next(figures for figures in results if figures.corner == "tt")
    deck = tmp_path / "macromodel.sp"
    deck.write_text(sizing.macromodel(typical))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^pm_deg = (\S+)", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-2000:]
    assert abs(float(found.group(1)) - typical.pm_deg) < 2.0


def test_mim_constants_read_from_the_kit():
    area, grow = sizing.mim_constants("nom", os.environ["PDK_ROOT"])
    assert math.isclose(area, 2e-15) and math.isclose(grow, 0.15)
    high, _ = sizing.mim_constants("high", os.environ["PDK_ROOT"])
    low, _ = sizing.mim_constants("low", os.environ["PDK_ROOT"])
    assert low < area < high


def test_missing_kit_parameters_fail(tmp_path):
    (tmp_path / sizing.KIT).mkdir(parents=True)
    (tmp_path / sizing.KIT / "parameters_cap_nom.spice").write_text("* nothing here\n")
    with pytest.raises(sizing.SizingError, match="no sw_cap_mim_ca"):
        sizing.mim_constants("nom", tmp_path)


# input noise

def test_noise_groups_are_weighted_by_their_gm_over_the_pair(sized):
    design, results = sized
    typical = next(figures for figures in results if figures.corner == "tt")
    gm1 = typical.poles_hz["gm1"]
    nfet, pfet = sizing.load(sizing.TABLES, sizing.NFET), sizing.load(sizing.TABLES, sizing.PFET)
    point = pfet.at("tt", 6, 1e-7)
    groups = sizing.noise_groups(design, os.environ["PDK_ROOT"], gm1, (point, point, point), (2 * gm1, gm1 / 2))
    assert [(group.name, group.weight) for group in groups] == [("pair", 2), ("top", 8.0), ("bottom", 0.5)]
    assert [group.units for group in groups] == [16, 8, 8]
    assert [group.flicker.device for group in groups] == [sizing.PFET, sizing.PFET, sizing.NFET]


def test_noise_at_tt_adds_up_and_the_bottom_sinks_lead(sized):
    _, results = sized
    typical = next(figures for figures in results if figures.corner == "tt")
    assert sum(typical.noise_shares.values()) == pytest.approx(1.0)
    assert max(typical.noise_shares, key=typical.noise_shares.get) == "bottom"
    # flicker noise dominates the band, so the rms lies well above a flat spectrum at the 1 kHz density
    assert typical.noise_rms_v > typical.noise_density_v_rthz * math.sqrt(2000 - 1)


def test_a_kit_without_its_transistor_models_stops_the_analysis(tmp_path):
    kit = tmp_path / sizing.KIT
    kit.mkdir(parents=True)
    for cap in ("nom", "high", "low"):
        name = f"parameters_cap_{cap}.spice"
        (kit / name).write_text((Path(os.environ["PDK_ROOT"]) / sizing.KIT / name).read_text())
    with pytest.raises(sizing.noise.NoiseError, match="models_fet.spice: cannot read"):
        sizing.size(tmp_path)


# the sinks' saturation at the folding nodes

def test_sinks_of_four_units_are_refused_and_eight_taken(sized):
    design, _ = sized
    nfet = sizing.load(sizing.TABLES, sizing.NFET)
    corner_list = sizing.corners()
    eight = sizing.sink_vdsat(design, corner_list, nfet)
    four = sizing.sink_vdsat(sizing.Design(), corner_list, nfet)
    assert design.bottom["units"] == 8
    assert eight <= sizing.SINK_VDSAT < four


def test_a_saturation_limit_just_under_the_chosen_sinks_takes_more_units(sized, monkeypatch):
    design, _ = sized
    nfet = sizing.load(sizing.TABLES, sizing.NFET)
    eight = sizing.sink_vdsat(design, sizing.corners(), nfet)
    monkeypatch.setattr(sizing, "SINK_VDSAT", eight - 1e-4)
    chosen, _ = sizing.size(os.environ["PDK_ROOT"])
    assert chosen.bottom["units"] == 12
    monkeypatch.setattr(sizing, "SINK_VDSAT", eight + 1e-4)
    chosen, _ = sizing.size(os.environ["PDK_ROOT"])
    assert chosen.bottom["units"] == 8
