"""Well current and gm of input pair sizes: plain kit devices, combined models, hsa mode, seven gallery corners.

Run outside CI: python3 studies/pair_well_current.py RUN/values.csv KIND,W,L,UNITS,VDRAIN ...
with KIND 0 for a pfet pair and 1 for an nfet pair, and VDRAIN the drains' distance from the far rail.
The decks and logs go to RUN/decks.
"""
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"

# name, process, temp, res/cap (from signoff/primitives.limits.toml)
CORNERS = [
    ("tt", "tt", 27, "nom"),
    ("tt_cold", "tt", -40, "nom"),
    ("tt_hot", "tt", 125, "nom"),
    ("ss_cold", "ss", -40, "high"),
    ("ss_hot", "ss", 125, "high"),
    ("ff_cold", "ff", -40, "low"),
    ("ff_hot", "ff", 125, "low"),
]
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def header(process, temp, rescap):
    lines = [f".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{rescap}.spice",
             f"continuous/parameters_cap_{rescap}.spice"]
    parts += [f"continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{RESCAP[rescap]}.spice", f"rescap/{RESCAP[rescap]}__lin.spice"]
    lines += [f".include {KIT / part}" for part in parts]
    lines += [f".temp {temp}"]
    return "\n".join(lines)


def device_line(name, d, g, s, b, kind, w, l, units):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_g5v0d10v5 w={w} l={l} "
            f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g} "
            f"nrd={0.29 / w:.4g} nrs={0.29 / w:.4g} m={units}")


def deck(kind, w, l, units, vdrain, corner):
    name, process, temp, rescap = corner
    if kind == "pfet":
        rail, tail = "vdd", "Itail vdd S 10u"
        drains = f"Vd1 D1 0 {vdrain}\nVd2 D2 0 {vdrain}"
        sources = "Vs1 S S1 0\nVs2 S S2 0"
        bodies = "Vb1 vdd B1 0\nVb2 vdd B2 0"
    else:
        rail, tail = "0", "Itail S 0 10u"
        drains = f"Vd1 vdd D1 {vdrain}\nVd2 vdd D2 {vdrain}"
        sources = "Vs1 S1 S 0\nVs2 S2 S 0"
        bodies = "Vb1 B1 0 0\nVb2 B2 0 0"
    return f"""* {kind} pair {units} x {w}/{l} um, drains {vdrain} V from the far rail, {name}
{header(process, temp, rescap)}
Vdd vdd 0 5.0
Vcm cm 0 2.5
Vg1 G1 cm dc 0 ac 0.5
Vg2 G2 cm dc 0 ac 0.5 180
{tail}
{sources}
{drains}
{bodies}
{device_line("X1", "D1", "G1", "S1", "B1", kind, w, l, units)}
{device_line("X2", "D2", "G2", "S2", "B2", kind, w, l, units)}
.control
op
print i(Vd1) i(Vd2) i(Vs1) i(Vs2) i(Vb1) i(Vb2) v(S)
ac lin 1 1k 1k
let gm = 2 * mag(i(Vd1))
let gmch = 2 * mag(i(Vs1))
let cgg = abs(imag(i(Vg1))) / (2 * 3.14159265 * 1e3 * 0.5)
print gm gmch cgg
.endc
.end
"""


NUMBER = r"([-+0-9.eE]+)"


def parse(text):
    values = {}
    for match in re.finditer(r"^([a-z0-9()_]+) = " + NUMBER + r"\s*$", text, re.M | re.I):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def run(decks, kind, w, l, units, vdrain, corner):
    tag = f"{kind}_w{w}_l{l}_m{units}_v{vdrain}_{corner[0]}"
    path = decks / f"{tag}.sp"
    path.write_text(deck(kind, w, l, units, vdrain, corner))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=decks, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (decks / f"{tag}.log").write_text(log)
    if "Compatibility modes selected: hs a" not in log:
        raise RuntimeError(f"{tag}: not in hsa mode")
    values = parse(log)
    need = ["i(vd1)", "i(vd2)", "i(vs1)", "i(vs2)", "i(vb1)", "i(vb2)", "v(s)", "gm", "gmch", "cgg"]
    missing = [key for key in need if key not in values]
    if result.returncode or missing or re.search(r"^Error", log, re.M):
        raise RuntimeError(f"{tag}: rc {result.returncode}, missing {missing}")
    iwell = values["i(vb1)"] + values["i(vb2)"]
    idrain = values["i(vd1)"] + values["i(vd2)"]
    return dict(kind=kind, w=w, l=l, units=units, vdrain=vdrain, corner=corner[0],
                id=values["i(vd1)"], ich=values["i(vs1)"], iwell=values["i(vb1)"],
                iwell_both=iwell, well_pct=100 * iwell / idrain,
                kcl=(values["i(vs1)"] + values["i(vs2)"] + iwell - idrain),
                gm=values["gm"], gmch=values["gmch"], cgg=values["cgg"], vs=values["v(s)"],
                area=w * l * units)


def main(argv):
    out = Path(argv[1])
    decks = out.parent / "decks"
    sizes = [tuple(float(x) if "." in x else int(x) for x in arg.split(",")) for arg in argv[2:]]
    decks.mkdir(parents=True, exist_ok=True)
    (decks / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    jobs = [(kind, w, l, units, vdrain, corner)
            for (kind, w, l, units, vdrain) in [(("pfet" if s[0] == 0 else "nfet"), *s[1:]) for s in sizes]
            for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        rows = list(pool.map(lambda job: run(decks, *job), jobs))
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['kind']} {row['units']}x{row['w']}/{row['l']} vd={row['vdrain']} {row['corner']:8s} "
              f"id={row['id']*1e6:.4f}u ich={row['ich']*1e6:.4f}u iwell={row['iwell']*1e6:.4f}u "
              f"pct={row['well_pct']:.3f} gm={row['gm']*1e6:.2f}u gmch={row['gmch']*1e6:.2f}u "
              f"cgg={row['cgg']*1e12:.3f}p vs={row['vs']:.3f} kcl={row['kcl']:.2e}")


if __name__ == "__main__":
    main(sys.argv)
