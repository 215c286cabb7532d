"""Every noise source of a noise bench run at its spot frequency, checked and listed by device."""
import math
import re
import sys
from pathlib import Path

# the tests load these scripts by path, so the shared command line is found beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from post_run import RunError, main as run_main  # noqa: E402

RAW = "contributions.raw"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
SUM_BAND = 1e-6

# ngspice names each noise source after its device: BSIM4 sources with a dot, resistor sources with an
# underscore
MOS_SOURCES = ("rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "id", "1overf", "igs", "igd", "igb",
               "corl")
RESISTOR_SOURCES = ("thermal", "1overf")


def read_raw(path):
    """{vector: value} of an ngspice ASCII raw file that holds one point."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None

    head, found, body = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.M)
    if not (found and count and points and "\nVariables:\n" in head):
        raise RunError(f"{path}: not an ngspice ASCII raw file")
    if int(points.group(1)) != 1:
        raise RunError(f"{path}: {points.group(1)} points, expected one")

    names = []
    for number, line in enumerate(head.partition("\nVariables:\n")[2].splitlines()):
        words = line.split()
        if len(words) != 3 or words[0] != str(number):
            raise RunError(f"{path}: variable line {number} reads {line!r}")
        names.append(words[1])
    if len(names) != int(count.group(1)):
        raise RunError(f"{path}: {len(names)} variables listed, the header says {count.group(1)}")
    if len(set(names)) != len(names):
        raise RunError(f"{path}: a variable is listed twice")

    words = body.split()
    if len(words) != len(names) + 1 or words[0] != "0":
        raise RunError(f"{path}: expected the point index and {len(names)} values, found {len(words)} words")
    if bad := next((word for word in words[1:] if not re.fullmatch(NUMBER, word)), None):
        raise RunError(f"{path}: value {bad!r} is not a number")
    return dict(zip(names, map(float, words[1:])))


def source_of(name, totals):
    """The total that `name` is a source of, or None when it is a total itself."""
    for separator, suffixes in ((".", MOS_SOURCES), ("_", RESISTOR_SOURCES)):
        base, dot, suffix = name.rpartition(separator)
        if dot and suffix in suffixes and base in totals:
            return base
    return None


def device_name(name):
    """onoise.m.xdut.xbot.xmm0_3.msky130_fd_pr__nfet_g5v0d10v5 -> xbot.xmm0_3, onoise_rload -> rload."""
    name = re.sub(r"^onoise[._]", "", name)
    name = re.sub(r"^m\.", "", name)
    name = re.sub(r"\.m[a-z0-9_]+$", "", name)
    return re.sub(r"^xdut\.", "", name)


def contributions(values):
    """Each device's contribution referred to the input (V^2/Hz), with its flicker and thermal parts, after
    checking that no source is negative or not finite and that the devices make up the total."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise RunError(f"no vector {name}")
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise RunError(f"{name} is {values[name]:g}, not a positive number")

    entries = {name: value for name, value in values.items()
               if name.startswith("onoise") and name != "onoise_spectrum"}
    if not entries:
        raise RunError("no device contributions; the noise run needs its summary argument")
    if bad := [name for name, value in entries.items() if not math.isfinite(value)]:
        raise RunError(f"{len(bad)} noise sources are not finite, the first {bad[0]}")
    negative = sorted((value, name) for name, value in entries.items() if value < 0)
    if negative:
        value, name = negative[0]
        raise RunError(f"{len(negative)} noise sources are negative, the most negative {name} at {value:.4g} "
                       "V^2/Hz, so the total reads low (the kit gives a fully-on nfet_g5v0d10v5 negative "
                       "thermal noise)")

    names = set(entries)
    totals = {name for name in entries if source_of(name, names) is None}
    summed = sum(entries[name] for name in totals)
    if abs(summed / values["onoise_spectrum"] - 1) > SUM_BAND:
        raise RunError(f"the devices add up to {summed:.6g} V^2/Hz but onoise_spectrum is "
                       f"{values['onoise_spectrum']:.6g} V^2/Hz")

    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    found = {}
    for name in totals:
        found[device_name(name)] = {"total": entries[name] / gain, "flicker": 0.0, "white": 0.0}
    for name in names - totals:
        base = source_of(name, names)
        part = "flicker" if name.endswith("1overf") else "white"
        found[device_name(base)][part] += entries[name] / gain
    return found


def by_device(found):
    """Units of one schematic device summed (xbot.xmm0_1 ... xbot.xmm0_8 as xbot.xmm0), largest first, and
    the first name first where two are equal."""
    grouped = {}
    for name, parts in found.items():
        group = grouped.setdefault(re.sub(r"_\d+$", "", name), {"total": 0.0, "flicker": 0.0, "white": 0.0,
                                                                 "units": 0})
        for key in ("total", "flicker", "white"):
            group[key] += parts[key]
        group["units"] += 1
    return sorted(grouped.items(), key=lambda item: (-item[1]["total"], item[0]))


def table(values, grouped):
    total = values["inoise_spectrum"]
    lines = [f"input-referred noise at {values['frequency']:g} Hz: {math.sqrt(total):.4g} V/rtHz "
             f"({total:.4g} V^2/Hz)",
             f"{'device':28s} {'units':>5s} {'V^2/Hz':>11s} {'share':>7s} {'flicker':>11s} {'white':>11s}"]
    for name, parts in grouped:
        lines.append(f"{name:28s} {parts['units']:5d} {parts['total']:11.4g} {100 * parts['total'] / total:6.2f}% "
                     f"{parts['flicker']:11.4g} {parts['white']:11.4g}")
    return "\n".join(lines)


def report(folder):
    values = read_raw(Path(folder) / RAW)
    return table(values, by_device(contributions(values)))


def main(argv=None):
    return run_main(__doc__, report, argv)


if __name__ == "__main__":
    sys.exit(main())
