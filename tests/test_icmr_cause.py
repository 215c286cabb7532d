import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("postamp_icmr_cause", REPO / "studies" / "postamp_icmr_cause.py")
cause = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cause)


def sweep(folder, vcms, ugf="3.0e+06"):
    lines = ["vcm_v ugf_hz out_error_v"] + [f"{vcm:.4f} {ugf} 1e-06" for vcm in vcms]
    (folder / "ugf.txt").write_text("\n".join(lines) + "\n")
    return folder


def point(vcm):
    return f"POINT {vcm} " + " ".join(["1.5e-06"] * len(cause.COLUMNS))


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


def test_sweep_read_in_order(tmp_path):
    sweep(tmp_path, cause.VCMS)
    (tmp_path / "ugf.txt").write_text((tmp_path / "ugf.txt").read_text().replace("0.2500 3.0e+06", "0.2500 2.5e+06"))

    ugfs = cause.bench_ugf(tmp_path)

    assert len(ugfs) == 21
    assert ugfs[:3] == [3.0e6, 2.5e6, 3.0e6]


@pytest.mark.parametrize("vcms, ugf, says", [
    (cause.VCMS[:-1], "3.0e+06", "from 0 V to 4.75 V"),
    (cause.VCMS[:10] + cause.VCMS[11:], "3.0e+06", "a step of 0.5 V"),
    (cause.VCMS, "three", "expected 3 numbers"),
])
def test_bad_sweep_fails(tmp_path, vcms, ugf, says):
    with pytest.raises(RuntimeError, match=says):
        cause.bench_ugf(sweep(tmp_path, vcms, ugf))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        cause.bench_ugf(tmp_path)
