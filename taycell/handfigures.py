"""Simulated figures at tt against the hand analysis, each within its stated band."""
import importlib.util
import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

from taycell.corners import TableError, read_values

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "blocks/postamp/sizing.py"


@dataclass(frozen=True)
class Band:
    """A row's figure against a predicted figure: within `below` and `above` of it, either additive
    (in the figure's own unit) or as factors."""

    row: str
    predicted: str
    below: float
    above: float
    factor: bool = True
    scale: float = 1.0
    unit: str = ""


# Every band is narrower than a factor of 2. The headrooms are a few millivolts from the triode resistance,
# where the edge's 5 mV criterion moves the simulated figure by a third, so they have the widest band. The
# noise figures refer the sources to the input with the pair's gm at the analysis' tail current, which is
# lower than the simulated tail by about the factor that the UGF misses by, so they take the UGF's band.
BANDS = (
    Band("dc_gain", "gain_db", 5.0, 5.0, factor=False, unit="dB"),
    Band("unity_gain_frequency", "ugf_hz", 1.5, 1.5, scale=1e-6, unit="MHz"),
    Band("phase_margin", "pm_deg", 10.0, 10.0, factor=False, unit="deg"),
    Band("swing_high", "headroom_high_v", 1.8, 1.8, scale=1e3, unit="mV"),
    Band("swing_low", "headroom_low_v", 1.8, 1.8, scale=1e3, unit="mV"),
    Band("offset_sigma", "offset_v", 1.5, 1.5, scale=1e3, unit="mV"),
    Band("supply_current", "idd_a", 1.25, 1.25, scale=1e6, unit="uA"),
    Band("noise_density", "noise_density_v_rthz", 1.5, 1.5, scale=1e9, unit="nV/rtHz"),
    Band("noise_rms", "noise_rms_v", 1.5, 1.5, scale=1e6, unit="uV"),
)


def limits(band, predicted):
    if band.factor:
        return predicted / band.below, predicted * band.above
    return predicted - band.below, predicted + band.above


def judge(bands, predicted, simulated):
    """One row per band: (row, predicted, simulated, low, high, passed, text). A row missing from either
    side fails."""
    rows = []
    for band in bands:
        if band.predicted not in predicted:
            rows.append((band.row, None, None, None, None, False, f"no prediction {band.predicted}"))
            continue
        if band.row not in simulated:
            rows.append((band.row, predicted[band.predicted], None, None, None, False,
                         "no simulated figure at tt in the report"))
            continue
        expected, value = predicted[band.predicted], simulated[band.row]
        low, high = limits(band, expected)
        passed = low <= value <= high
        text = (f"{value * band.scale:.4g} {band.unit} against {expected * band.scale:.4g} {band.unit} "
                f"({low * band.scale:.4g} to {high * band.scale:.4g})")
        rows.append((band.row, expected, value, low, high, passed, text))
    return rows


def simulated_at_tt(folder, bands=BANDS):
    """Each band's row at tt from a sign-off run's folder: report.json must carry a spec check that names
    the row, and spec/values.csv its value at tt (the offset row's one line of samples)."""
    folder = Path(folder)
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{report_path}: cannot read the report ({error})") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise TableError(f"{report_path}: no spec check")

    values = read_values(folder / "spec" / "values.csv")
    found = {}
    for band in bands:
        entries = values.get(band.row, [])
        at_tt = [value for where, value in entries if where == "tt" or where.startswith("tt, sigma")]
        if len(at_tt) == 1 and math.isfinite(at_tt[0]):
            found[band.row] = at_tt[0]
    return found


def predictions(pdk_root=None):
    """The hand analysis at tt, as a dict of the figures that the bands name."""
    spec = importlib.util.spec_from_file_location("sizing", SIZING)
    sizing = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sizing)
    _, results = sizing.size(pdk_root or os.environ["PDK_ROOT"])
    typical = next(figures for figures in results if figures.corner == "tt")
    return {band.predicted: getattr(typical, band.predicted) for band in BANDS}


def table(rows):
    lines = [f"{'row':22s} {'result':6s} figure"]
    for row, _, _, _, _, passed, text in rows:
        lines.append(f"{row:22s} {'pass' if passed else 'FAIL':6s} {text}")
    return "\n".join(lines)
