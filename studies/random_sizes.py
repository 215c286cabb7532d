"""Random legal sizes of the primitives, built in a copy of the project and judged by signoff's drc and lvs
and by taycell check. A score, not a gate: run outside CI.

    python3 studies/random_sizes.py RUN_FOLDER [--count N] [--seed S]
"""

import argparse
import random
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


def draw(rng, count):
    """Gallery tables of `count` random pairs and rings, within each primitive's legal range."""
    cells = []
    for index in range(count):
        device = rng.choice(["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
        if index % 2:
            cells.append({"name": f"tc_rand_pair{index}", "primitive": "pair", "device": device,
                          "w": round(rng.uniform(4.5, 60), 2), "l": round(rng.uniform(0.5, 8), 2),
                          "units": rng.choice([2, 4, 6, 8, 12, 16])})
        else:
            cells.append({"name": f"tc_rand_ring{index}", "primitive": "ring", "kind": rng.choice("pn"),
                          "inner_w": round(rng.uniform(12, 80), 2), "inner_h": round(rng.uniform(17, 80), 2)})
    return cells


def toml(cells):
    lines = ['kit = "sky130"', ""]
    for cell in cells:
        lines.append("[[cell]]")
        for key, value in cell.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--count", type=int, default=12)
    parser.add_argument("--seed", type=int, default=2026)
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

    cells = draw(random.Random(args.seed), args.count)
    (project / "gallery.toml").write_text(toml(cells))
    names = [cell["name"] for cell in cells]
    config = project / "signoff" / "random.toml"
    config.write_text('include = "signoff/primitives.limits.toml"\n\n[library]\n'
                      f'cells = {names!r}\n'.replace("'", '"') +
                      'layout = "build/gds/{cell}.gds"\nschematic = "build/spice/{cell}.spice"\n')

    results = {name: [] for name in names}
    built = subprocess.run(["python3", "-m", "taycell", "views", "gallery.toml"], cwd=project,
                           capture_output=True, text=True)
    if built.returncode:
        print(built.stderr, file=sys.stderr)
        return 1
    for name in names:
        for step in ("gds", "netlist"):
            done = subprocess.run(["python3", "-m", "taycell", step, name], cwd=project, capture_output=True, text=True)
            if done.returncode:
                results[name].append(f"{step} failed: {done.stderr.strip()[:120]}")
    signoff = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs", "-v"], cwd=project,
                             capture_output=True, text=True)
    for line in signoff.stdout.splitlines():
        for name in names:
            if f"fail {name}:" in line or f"fail {name}/" in line:
                results[name].append(line.strip()[:160])
    subprocess.run(["signoff", "extract", str(config), *names], cwd=project, capture_output=True, text=True)
    check = subprocess.run(["python3", "-m", "taycell", "check", *names], cwd=project, capture_output=True, text=True)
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
