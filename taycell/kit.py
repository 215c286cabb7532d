import os
from dataclasses import dataclass
from pathlib import Path

from taycell.errors import ParameterError

KITS = {"sky130": "sky130A"}

# nwell.8 is a derived-layer rule in the Magic deck, so `tech drc` cannot report it
HV_NWELL_SPACE_NM = 2000

# LU.2 and LU.3
TAP_REACH_NM = 15000


@dataclass(frozen=True)
class DeviceKind:
    """A kit device: its family (mos, res, cap), SPICE model, xschem symbol, the attributes that the schematic
    gives each unit, and the W and L it may take. A MOS device also names its polarity."""

    name: str
    family: str
    model: str
    symbol: str
    min_w_um: float
    min_l_um: float
    max_w_um: float
    max_l_um: float
    max_reason: str
    polarity: str = ""

    @property
    def fixed_width(self):
        return self.family == "res"

    def attributes(self, w_um, l_um):
        """Schematic attributes of one unit, after its name."""
        if self.family == "mos":
            return (f"L={w_l(l_um)}\nW={w_l(w_um)}\nnf=1\nmult=1\n{MOS_EXTRA}\nmodel={self.name}\nspiceprefix=X")
        if self.family == "res":
            return f"L={w_l(l_um)}\nmodel={self.name}\nspiceprefix=X\nmult=1"
        return f"W={w_l(w_um)}\nL={w_l(l_um)}\nMF=1\nmodel={self.name}\nspiceprefix=X"

    def generator(self, w_um, l_um):
        """Parameters of Magic's generator for one unit, drawn without its own guard ring."""
        if self.family == "mos":
            return ("w", w_l(w_um), "l", w_l(l_um), "nf", 1, "guard", 0)
        if self.family == "res":
            return ("w", w_l(w_um), "l", w_l(l_um), "nx", 1, "guard", 0)
        return ("w", w_l(w_um), "l", w_l(l_um), "nx", 1, "ny", 1)


def w_l(value):
    return f"{value:g}"


MOS_EXTRA = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)


def _mos(polarity):
    name = f"{polarity}fet_g5v0d10v5"
    # W and L up to the outer edges of the model bins (nhv_model, phv_model), past which no bin applies
    return DeviceKind(name=name, family="mos", model=f"sky130_fd_pr__{name}", symbol=f"sky130_fd_pr/{name}.sym",
                      min_w_um=0.42, min_l_um=0.5, max_w_um=1010.0, max_l_um=20.2,
                      max_reason=f"the edge of the largest {name} model bin of the kit", polarity=polarity)


def _res(width):
    name = f"res_high_po_{width.replace('.', 'p')}"
    # one width per model; L from the generator minimum up to 1 mm, so that a typing error cannot ask Magic for
    # a metre of poly
    return DeviceKind(name=name, family="res", model=f"sky130_fd_pr__{name}", symbol=f"sky130_fd_pr/{name}.sym",
                      min_w_um=float(width), min_l_um=0.5, max_w_um=float(width), max_l_um=1000.0,
                      max_reason="the longest unit this library draws")


DEVICES = {kind.name: kind for kind in (
    _mos("n"), _mos("p"),
    *(_res(width) for width in ("0.35", "0.69", "1.41", "2.85", "5.73")),
    # W and L within Magic's generator limits for one MIM unit
    DeviceKind(name="cap_mim_m3_1", family="cap", model="sky130_fd_pr__cap_mim_m3_1",
               symbol="sky130_fd_pr/cap_mim_m3_1.sym", min_w_um=2.0, min_l_um=2.0, max_w_um=30.0, max_l_um=30.0,
               max_reason="the largest unit of Magic's generator"),
)}


@dataclass(frozen=True)
class Kit:
    name: str
    variant: str
    root: Path

    @property
    def magicrc(self):
        return self.root / self.variant / "libs.tech" / "magic" / f"{self.variant}.magicrc"

    @property
    def xschemrc(self):
        return self.root / self.variant / "libs.tech" / "xschem" / "xschemrc"


def open_kit(name="sky130"):
    if name not in KITS:
        raise ParameterError("kit", f"unknown kit {name!r}, this library draws for {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("kit", "PDK_ROOT is not set")
    kit = Kit(name, KITS[name], Path(root))
    if not kit.magicrc.is_file():
        raise ParameterError("kit", f"no Magic set-up for {kit.variant} under PDK_ROOT ({kit.magicrc})")
    return kit


def device_kind(name):
    if name not in DEVICES:
        raise ParameterError("device", f"unknown device {name!r}, known: {', '.join(DEVICES)}")
    return DEVICES[name]
