"""Why the post amplifier's gm moves with the input common mode: operating points of the input stage, and
the run's unity-gain frequency per uS of input gm.

Run outside CI, after signoff sim signoff/postamp.toml icmr --schematic:
    python3 studies/postamp_icmr_cause.py OUT build/signoff/postamp.sim.icmr/spec/icmr/CORNER ...
Each run folder gives the corner's models and netlist (run.sp, cells.spice) and its sweep (ugf.txt). Decks and
logs go to OUT/CORNER.
"""
import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
VCMS = [0.25 * step for step in range(21)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def device(name, kind="pfet"):
    return f"@m.xdut.{name}.msky130_fd_pr__{kind}_g5v0d10v5"


# column, ngspice expression; the @m names reach the devices on the schematic netlist only
COLUMNS = [
    ("sp", "v(xdut.sp)"),
    ("sn", "v(xdut.sn)"),
    ("pcas", "v(xdut.pcas)"),
    ("itail_unit", f"{device('xmtail_1')}[id]"),
    ("tail_vds", f"{device('xmtail_1')}[vds]"),
    ("tail_vdsat", f"{device('xmtail_1')}[vdsat]"),
    ("iswitch", f"{device('xmsw_1')}[id]"),
    ("idp_unit", f"{device('xpp.xm1_1')}[id]"),
    ("gmp_unit", f"{device('xpp.xm1_1')}[gm]"),
    ("idn_unit", f"{device('xpn.xm1_1', 'nfet')}[id]"),
    ("gmn_unit", f"{device('xpn.xm1_1', 'nfet')}[gm]"),
    ("out", "v(out)"),
]


def units():
    sizes = tomllib.loads((REPO / "blocks" / "postamp" / "sizes.toml").read_text())
    cells = {cell["name"]: cell for cell in sizes["cell"]}
    block = next(cell for cell in sizes["cell"] if cell["primitive"] == "postamp")
    return {"p": cells["pa_pair_p"]["units"], "n": cells["pa_pair_n"]["units"],
            "tail": block["devices"]["MTAIL"]["units"]}


def load_figures():
    spec = importlib.util.spec_from_file_location("postamp_icmr_figures",
                                                  REPO / "benches" / "postamp_icmr_figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_ugf(run):
    """The run's unity-gain frequency at each common mode of VCMS, from its ugf.txt."""
    figures = load_figures()
    path = Path(run) / "ugf.txt"
    try:
        rows = figures.read_table(path, ["vcm_v", "ugf_hz", "out_error_v"])
        figures.check_grid(rows, path, figures.UGF_STEP_V)
    except figures.RunError as error:
        raise RuntimeError(str(error)) from None
    return [ugf for _, ugf, _ in rows]


def bench_head(run):
    deck = (run / "run.sp").read_text()
    return deck[:deck.index(".control")]


def ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if result.returncode or re.search(r"^\s*Error", log, re.M | re.I):
        raise RuntimeError(f"{folder / deck}: ngspice failed, see the log")
    return log


def parse_points(log):
    """One row a common mode from the POINT lines of the log; every common mode must have its row."""
    rows = []
    for line in log.splitlines():
        if line.startswith("POINT "):
            words = line.split()[1:]
            if len(words) != len(COLUMNS) + 1 or not all(re.fullmatch(NUMBER, word) for word in words):
                raise RuntimeError(f"garbled point {line!r}")
            rows.append(dict(zip(["vcm"] + [name for name, _ in COLUMNS], map(float, words))))
    if [row["vcm"] for row in rows] != VCMS:
        raise RuntimeError(f"points at {[row['vcm'] for row in rows]}, not at the {len(VCMS)} common modes")
    return rows


def operating_points(run, folder):
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    lines = [".control"]
    for vcm in VCMS:
        lines += [f"alter Vcm dc = {vcm}", "op",
                  f"echo POINT {vcm} " + " ".join(f"$&{expression}" for _, expression in COLUMNS),
                  "destroy all"]
    lines += [".endc", ".end"]
    (folder / "points.sp").write_text(bench_head(run) + "\n".join(lines) + "\n")
    return parse_points(ngspice(folder, "points.sp"))


def table(rows, count, ugfs):
    print("  vcm     SP     SN  tail uA  tail VSD  VDS,sat  switch uA  gm/Id p  gm/Id n   Gm uS  kHz/uS")
    for row, ugf in zip(rows, ugfs):
        ratio_p = row["gmp_unit"] / row["idp_unit"] if abs(row["idp_unit"]) > 1e-9 else float("nan")
        ratio_n = row["gmn_unit"] / row["idn_unit"] if abs(row["idn_unit"]) > 1e-9 else float("nan")
        gm = count["p"] * row["gmp_unit"] + count["n"] * row["gmn_unit"]
        print(f"{row['vcm']:5.2f} {row['sp']:6.3f} {row['sn']:6.3f} {count['tail'] * row['itail_unit'] * 1e6:8.3f}"
              f" {abs(row['tail_vds']):9.3f} {abs(row['tail_vdsat']):8.3f} {abs(row['iswitch']) * 1e6:10.3f}"
              f" {ratio_p:8.2f} {ratio_n:8.2f} {gm * 1e6:7.1f} {ugf / gm * 1e-9:7.2f}")


def main(argv):
    out = Path(argv[1])
    count = units()
    for run in map(Path, argv[2:]):
        corner = run.name
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        ugfs = bench_ugf(run)
        print(f"== {corner}")
        table(operating_points(run, folder), count, ugfs)


if __name__ == "__main__":
    main(sys.argv)
