"""Hand noise figures of the 5 V transistors, with the flicker parameters read from the kit's models."""
import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12
MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"

# Channel thermal noise as 4kT gamma gm. The kit's own thermal model (tnoimod = 1) gives gamma from about
# 0.4 (the input pair in weak inversion) to 1.4 (the long bottom sinks) at the post amplifier's points, but
# thermal noise is under a tenth of its density at 1 kHz, so the textbook value is kept.
GAMMA = 2 / 3

FLICKER_KEYS = ("fnoimod", "noia", "noib", "noic", "ef", "toxe", "epsrox")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Flicker:
    """The unified flicker model of a kit device (BSIM4 fnoimod = 1), the same in every bin."""

    device: str
    noia: float
    noib: float
    noic: float
    ef: float
    toxe: float
    epsrox: float

    @property
    def cox(self):
        return self.epsrox * EPSILON_0 / self.toxe


@dataclass(frozen=True)
class Group:
    """Equal units of one device whose drain noise reaches the input with `weight` times the gate noise of
    the group (the square of the group's gm over the input gm, times the number of such groups)."""

    name: str
    flicker: Flicker
    gm: float
    w_um: float
    l_um: float
    units: int
    vdsat_v: float
    weight: float


def kit_flicker(pdk_root, device):
    return read_flicker(Path(pdk_root) / MODELS, device)


@functools.lru_cache(maxsize=None)
def read_flicker(path, device):
    """The flicker parameters of the subcircuit sky130_fd_pr__DEVICE in a model file. Every bin must carry
    them as plain numbers, with the same values, and with fnoimod = 1."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot read ({error})") from None

    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s", text, re.M)
    if not start:
        raise NoiseError(f"{path}: no subcircuit sky130_fd_pr__{device}")
    end = re.compile(r"^\.ends\b", re.M).search(text, start.end())
    if not end:
        raise NoiseError(f"{path}: sky130_fd_pr__{device} has no .ends")
    body = text[start.end():end.start()]

    # a model card runs from its .model line over its continuation lines
    cards = re.findall(r"^\.model\s+(\S+)[^\n]*\n((?:\+[^\n]*\n?)*)", body, re.M)
    if not cards:
        raise NoiseError(f"{path}: sky130_fd_pr__{device} holds no model card")

    found = {}
    for name, card in cards:
        values = {}
        for key in FLICKER_KEYS:
            match = re.search(rf"(?<![\w.]){key}\s*=\s*(\S+)", card, re.I)
            if not match:
                raise NoiseError(f"{path}: model {name} of {device} gives no {key}")
            if not re.fullmatch(NUMBER, match.group(1)):
                raise NoiseError(f"{path}: model {name} of {device} gives {key} = {match.group(1)}, not a number")
            values[key] = float(match.group(1))
        for key, value in values.items():
            first = found.setdefault(key, (value, name))
            if not math.isclose(first[0], value, rel_tol=1e-12):
                raise NoiseError(f"{path}: {device} has {key} = {first[0]:g} in {first[1]} but {value:g} in {name}")

    if found["fnoimod"][0] != 1:
        raise NoiseError(f"{path}: {device} uses fnoimod = {found['fnoimod'][0]:g}; the hand figure follows the "
                         f"unified model (fnoimod = 1)")
    for key in ("toxe", "epsrox"):
        if not found[key][0] > 0:
            raise NoiseError(f"{path}: {device} has {key} = {found[key][0]:g}")
    return Flicker(device, *(found[key][0] for key in FLICKER_KEYS[1:]))


def thermal(gm, temp_c, gamma=GAMMA):
    """Gate-referred channel thermal noise (V^2/Hz) of a device or group of transconductance gm."""
    if not gm > 0:
        raise NoiseError(f"gm {gm!r} S is not a positive transconductance")
    return 4 * BOLTZMANN * (temp_c + 273.15) * gamma / gm


def flicker_coefficient(flicker, w_um, l_um, units, vdsat_v, temp_c):
    """A in the gate-referred flicker noise A / f^EF (V^2/Hz) of `units` equal devices in parallel.

    This is the unified model's number fluctuation term with its carrier density taken at the middle of a
    saturated channel, N = Cox Vdsat / 2q, which holds for weak and moderate inversion:
    q^2 kT (NOIA + NOIB N + NOIC N^2) / (1e10 Cox^2 W L f^EF), with the model's own scale factor of 1e10."""
    if not (w_um > 0 and l_um > 0 and units >= 1 and vdsat_v > 0):
        raise NoiseError(f"{flicker.device}: W {w_um!r} um, L {l_um!r} um, {units!r} units and Vdsat {vdsat_v!r} V "
                         "must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    carriers = flicker.cox * vdsat_v / (2 * CHARGE)
    traps = flicker.noia + flicker.noib * carriers + flicker.noic * carriers ** 2
    area = w_um * l_um * 1e-12 * units
    return CHARGE ** 2 * kt * traps / (1e10 * flicker.cox ** 2 * area)


def group_terms(group, temp_c):
    """(white V^2/Hz, flicker coefficient, EF) of a group, referred to the input."""
    white = group.weight * thermal(group.gm, temp_c)
    pink = group.weight * flicker_coefficient(group.flicker, group.w_um, group.l_um, group.units, group.vdsat_v,
                                              temp_c)
    return white, pink, group.flicker.ef


def density(groups, freq, temp_c):
    """Input-referred noise density (V^2/Hz) at `freq`, the sum of every group."""
    total = 0.0
    for group in groups:
        white, pink, ef = group_terms(group, temp_c)
        total += white + pink / freq ** ef
    return total


def integrated(groups, low, high, temp_c):
    """Input-referred noise power (V^2) from `low` to `high` Hz, the white and flicker terms integrated in
    closed form."""
    if not 0 < low < high:
        raise NoiseError(f"band {low!r} to {high!r} Hz must rise from above 0 Hz")
    total = 0.0
    for group in groups:
        white, pink, ef = group_terms(group, temp_c)
        total += white * (high - low)
        if math.isclose(ef, 1.0):
            total += pink * math.log(high / low)
        else:
            total += pink * (high ** (1 - ef) - low ** (1 - ef)) / (1 - ef)
    return total
