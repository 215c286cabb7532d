import json
import os
from pathlib import Path

import pytest

from taycell.corners import TableError
from taycell.handfigures import BANDS, Band, judge, limits, predictions, simulated_at_tt, table

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build/signoff/postamp"

GAIN = Band("dc_gain", "gain_db", 5.0, 5.0, factor=False, unit="dB")
SUPPLY = Band("supply_current", "idd_a", 1.25, 1.25, scale=1e6, unit="uA")
NOISE = next(band for band in BANDS if band.row == "noise_density")


def passed(band, predicted, simulated):
    (row,) = judge([band], {band.predicted: predicted}, {band.row: simulated})
    return row[5]


def test_every_band_is_narrower_than_a_factor_of_two():
    for band in BANDS:
        if band.factor:
            assert band.below < 2 and band.above < 2, band.row
        else:
            # additive bands: dB narrower than 6 dB, degrees narrower than half the 60 deg row
            assert band.below < 6 and band.above < 6 if band.unit == "dB" else band.above < 30, band.row


@pytest.mark.parametrize("band, predicted", [(GAIN, 120.0), (SUPPLY, 110e-6), (NOISE, 136e-9)])
def test_just_inside_and_outside_above_and_below(band, predicted):
    low, high = limits(band, predicted)
    span = high - low
    assert passed(band, predicted, high - span * 1e-3)
    assert not passed(band, predicted, high + span * 1e-3)
    assert passed(band, predicted, low + span * 1e-3)
    assert not passed(band, predicted, low - span * 1e-3)


def test_missing_prediction_or_figure_fails():
    (row,) = judge([GAIN], {}, {"dc_gain": 120.0})
    assert not row[5] and "no prediction" in row[6]
    (row,) = judge([GAIN], {"gain_db": 120.0}, {})
    assert not row[5] and "no simulated figure" in row[6]


def write_run(folder, rows, report=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report or {"checks": {"spec": {"items": []}}}))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_reads_the_typical_corner_only(tmp_path):
    write_run(tmp_path, [("dc_gain", "ss_hot", 95), ("dc_gain", "tt", 120), ("offset_sigma", '"tt, sigma of 40 samples"', 1e-3)])
    found = simulated_at_tt(tmp_path)
    assert found == {"dc_gain": 120.0, "offset_sigma": 1e-3}


def test_missing_report_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read the report"):
        simulated_at_tt(tmp_path)


def test_truncated_report_fails(tmp_path):
    write_run(tmp_path, [("dc_gain", "tt", 120)])
    text = (tmp_path / "report.json").read_text()
    (tmp_path / "report.json").write_text(text[: len(text) // 2])
    with pytest.raises(TableError, match="cannot read the report"):
        simulated_at_tt(tmp_path)


def test_report_without_spec_fails(tmp_path):
    write_run(tmp_path, [("dc_gain", "tt", 120)], report={"checks": {"drc": {"items": []}}})
    with pytest.raises(TableError, match="no spec check"):
        simulated_at_tt(tmp_path)


def test_truncated_values_fail(tmp_path):
    write_run(tmp_path, [("dc_gain", "tt", 120)])
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndc_gain,tt\n")
    with pytest.raises(TableError):
        simulated_at_tt(tmp_path)


def test_simulated_figures_at_tt_lie_in_their_bands():
    """The sign-off run of the post amplifier (make test runs it before pytest) against the hand analysis."""
    rows = judge(BANDS, predictions(os.environ["PDK_ROOT"]), simulated_at_tt(REPORT))
    print(table(rows))
    assert all(row[5] for row in rows), table(rows)
