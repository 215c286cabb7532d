"""Random legal sizes of the primitives (pairs and rings, or mirrors and strings), built in a copy of the project and judged by signoff's drc and lvs
and by taycell check. A score, not a gate: run outside CI.

    build/venv/bin/python studies/random_sizes.py RUN_FOLDER [--count N] [--seed S] [--kinds pairs|mirrors]
"""

import argparse
import random
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from taycell import gallery  # noqa: E402
from taycell.errors import ParameterError  # noqa: E402
from taycell.kit import open_kit  # noqa: E402
from taycell.probe import Probe  # noqa: E402


def draw_pair_or_ring(rng, index):
    device = rng.choice(["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
    if index % 2:
        return {"name": f"tc_rand_pair{index}", "primitive": "pair", "device": device,
                "w": round(rng.uniform(4.5, 60), 2), "l": round(rng.uniform(0.5, 8), 2),
                "units": rng.choice([2, 4, 6, 8, 12, 16])}
    return {"name": f"tc_rand_ring{index}", "primitive": "ring", "kind": rng.choice("pn"),
            "inner_w": round(rng.uniform(12, 80), 2), "inner_h": round(rng.uniform(17, 80), 2)}


def draw_mirror_or_string(rng, index):
    if index % 2:
        ratio, units = rng.choice([([1, 2, 2], 2), ([1, 1, 1], 4), ([1, 2], 1), ([1, 2], 2), ([1, 4], 1), ([1, 1], 4)])
        return {"name": f"tc_rand_mirror{index}", "primitive": "mirror",
                "device": rng.choice(["nfet_g5v0d10v5", "pfet_g5v0d10v5"]),
                "w": round(rng.uniform(4.5, 40), 2), "l": round(rng.uniform(0.5, 6), 2),
                "cascode_w": round(rng.uniform(8, 40), 2), "cascode_l": round(rng.uniform(0.5, 2), 2),
                "ratio": ratio, "units": units}
    pair = rng.choice([4, 8])
    resistors = [{"name": "R1", "units": pair, "start": "A1", "end": "A2"},
                 {"name": "R2", "units": pair, "start": "B1", "end": "B2"}]
    odd = rng.choice([0, 3, 5, 7])
    if odd:
        resistors.append({"name": "R3", "units": odd, "start": "C1", "end": "C2"})
    return {"name": f"tc_rand_string{index}", "primitive": "string",
            "device": rng.choice(["res_high_po_0p69", "res_high_po_1p41"]), "l": round(rng.uniform(2, 20), 2),
            "resistors": resistors}


DRAWS = {"pairs": draw_pair_or_ring, "mirrors": draw_mirror_or_string}


def draw(rng, count, probe, kinds="pairs"):
    """Gallery tables of `count` random cells, within each primitive's legal range: pairs and rings, or
    mirrors and strings. A draw that the gallery refuses, for its sizes or when its layout is drawn, is
    drawn again."""
    cells = []
    for index in range(count):
        while True:
            cell = DRAWS[kinds](rng, index)
            try:
                built = gallery.primitive(cell)
                gallery.check_sizes(built, probe)
                gallery.draw(built, probe)
            except ParameterError:
                continue
            cells.append(cell)
            break
    return cells


def value(found):
    if isinstance(found, dict):
        return "{" + ", ".join(f"{key} = {value(item)}" for key, item in found.items()) + "}"
    if isinstance(found, list):
        return "[" + ", ".join(value(item) for item in found) + "]"
    if isinstance(found, str):
        return f'"{found}"'
    return repr(found)


def toml(cells):
    lines = ['kit = "sky130"', ""]
    for cell in cells:
        lines.append("[[cell]]")
        for key, item in cell.items():
            lines.append(f"{key} = {value(item)}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--count", type=int, default=12)
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--kinds", choices=sorted(DRAWS), default="pairs")
    args = parser.parse_args(argv)

    run = Path(args.run).resolve()
    if run.exists():
        shutil.rmtree(run)
    project = run / "main"
    files = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = project / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / name, target)
    (run / "shared").symlink_to(REPO.parent / "shared")

    probe = Probe(open_kit("sky130"), run / "probe")
    cells = draw(random.Random(args.seed), args.count, probe, args.kinds)
    (project / "gallery.toml").write_text(toml(cells))
    names = [cell["name"] for cell in cells]
    config = project / "signoff" / "random.toml"
    config.write_text('include = "signoff/primitives.limits.toml"\n\n[library]\n'
                      f'cells = {names!r}\n'.replace("'", '"') +
                      'layout = "build/gds/{cell}.gds"\nschematic = "build/spice/{cell}.spice"\n')

    results = {name: [] for name in names}
    built = subprocess.run([sys.executable, "-m", "taycell", "views", "gallery.toml"], cwd=project,
                           capture_output=True, text=True)
    if built.returncode:
        print(built.stderr, file=sys.stderr)
        return 1
    for name in names:
        for step in ("gds", "netlist"):
            done = subprocess.run([sys.executable, "-m", "taycell", step, name], cwd=project, capture_output=True, text=True)
            if done.returncode:
                results[name].append(f"{step} failed: {done.stderr.strip()[:120]}")
    signoff = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs", "-v"], cwd=project,
                             capture_output=True, text=True)
    for line in signoff.stdout.splitlines():
        for name in names:
            if f"fail {name}:" in line or f"fail {name}/" in line:
                results[name].append(line.strip()[:160])
    subprocess.run(["signoff", "extract", str(config), *names], cwd=project, capture_output=True, text=True)
    check = subprocess.run([sys.executable, "-m", "taycell", "check", *names], cwd=project, capture_output=True, text=True)
    for line in check.stdout.splitlines():
        for name in names:
            if line.startswith(name + " ") and "FAIL" in line:
                results[name].append("check: " + line.split("FAIL", 1)[1].strip()[:120])

    clean = [name for name, problems in results.items() if not problems]
    for cell in cells:
        problems = results[cell["name"]]
        sizes = ", ".join(f"{key} {value}" for key, value in cell.items() if key not in ("name", "primitive"))
        print(f"{cell['name']:16s} {'pass' if not problems else 'FAIL'}  {sizes}")
        for problem in problems:
            print(f"    {problem}")
    print(f"score: {len(clean)} of {len(cells)} random sizes pass drc, lvs and taycell check (seed {args.seed})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
