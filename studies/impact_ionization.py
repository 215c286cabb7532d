"""A post amplifier bench run again with impact ionization taken out of chosen nfet_g5v0d10v5 devices.

Run outside CI, on a run folder that `signoff sim ... --schematic` has left (its run.sp and cells.spice):

    build/venv/bin/python studies/impact_ionization.py RUN_FOLDER OUT_FOLDER XMA2 [XMF2 ...]

Every unit of each named device of the postamp subcircuit (XMA2_1, XMA2_2, ...) takes a copy of the kit's
nfet_g5v0d10v5 with alpha0 and alpha1 at zero in every bin, read from the models that run.sp includes.
The deck runs as it is and with the copy, and both sets of printed figures are listed.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
COPY_DEVICE = "nfet_g5v0d10v5_no_ii"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ALPHA = re.compile(rf"(?i)\b([lwp]?alpha[01])(\s*=\s*){NUMBER}")


class StudyError(ValueError):
    pass


def without_impact_ionization(models):
    """The kit device's subcircuit from a model file, renamed, with every alpha0 and alpha1 at zero."""
    start = re.search(rf"(?im)^\.subckt\s+{KIT_DEVICE}\s", models)
    if not start:
        raise StudyError(f"no subcircuit {KIT_DEVICE} in the models")
    end = re.compile(r"(?im)^\.ends\b").search(models, start.end())
    if not end:
        raise StudyError(f"the subcircuit {KIT_DEVICE} has no .ends")
    stop = models.find("\n", end.start())
    block = models[start.start():stop if stop >= 0 else len(models)]

    block, count = ALPHA.subn(lambda match: f"{match[1]}{match[2]}0", block)
    if not count:
        raise StudyError(f"the subcircuit {KIT_DEVICE} sets no alpha0 or alpha1")
    block = re.sub(rf"(?im)^(\.subckt\s+){KIT_DEVICE}\b", rf"\g<1>{COPY_DEVICE}", block)
    return block.rstrip("\n") + "\n"


def swap_devices(cells, devices):
    """cells.spice with every unit of the named devices of postamp on the copy."""
    lines = cells.split("\n")
    inside, swapped = False, {device.lower(): 0 for device in devices}
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "postamp"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        unit = re.fullmatch(r"(x\w+?)_\d+", words[0].lower())
        if not inside or not unit or unit[1] not in swapped:
            continue
        if len(words) < 6 or words[5].lower() != KIT_DEVICE:
            raise StudyError(f"{words[0]} is not a {KIT_DEVICE}")
        words[5] = COPY_DEVICE
        lines[number] = " ".join(words)
        swapped[unit[1]] += 1
    if missing := [device for device, count in swapped.items() if not count]:
        raise StudyError(f"postamp has no units of {missing[0].upper()}")
    return "\n".join(lines)


def models_file(deck):
    """The kit's FET model file that a run deck includes."""
    found = re.findall(r"(?im)^\.include\s+(\S*models_fet\.spice)\s*$", deck)
    if len(found) != 1:
        raise StudyError(f"the run deck includes {len(found)} FET model files, not one")
    return Path(found[0])


def figures(log):
    """The last value of every 'name = number' line."""
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", log)}


def run(folder):
    """ngspice on folder/run.sp in HSPICE compatibility mode and one thread. Fails on any error."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    # a vector that is not there, or a failed measure, is a warning in ngspice and voids the run here
    if done.returncode or re.search(r"(?im)^\s*error|not available or has zero length|\bfailed\b", log):
        raise StudyError(f"{folder}/run.log: ngspice failed (exit {done.returncode})")
    found = figures(log)
    if not found:
        raise StudyError(f"{folder}/run.log: no figures")
    return found


def study(source, out, devices):
    try:
        deck = (source / "run.sp").read_text()
        cells = (source / "cells.spice").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{source}: cannot read the run ({error})") from None
    models = models_file(deck)
    try:
        copy = without_impact_ionization(models.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{models}: cannot read ({error})") from None
    swapped = swap_devices(cells, devices)

    as_is, changed = out / "as_is", out / "without"
    for folder in (as_is, changed):
        folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source / "run.sp", as_is / "run.sp")
    shutil.copyfile(source / "cells.spice", as_is / "cells.spice")
    (changed / "no_ii.spice").write_text(copy)
    (changed / "cells.spice").write_text(swapped)
    include = re.compile(r"(?im)^\.include\s+cells\.spice\s*$")
    if len(include.findall(deck)) != 1:
        raise StudyError(f"{source}/run.sp: expected one .include cells.spice")
    (changed / "run.sp").write_text(include.sub(".include no_ii.spice\n.include cells.spice", deck))
    return run(as_is), run(changed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("devices", nargs="+", help="devices of postamp, such as XMA2")
    args = parser.parse_args(argv)
    try:
        before, after = study(args.run_folder, args.out_folder, args.devices)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{'figure':24s} {'as is':>14s} {'without':>14s}")
    for name in before:
        print(f"{name:24s} {before[name]:14.6g} {after.get(name, float('nan')):14.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
