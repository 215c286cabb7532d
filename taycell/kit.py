import os
from dataclasses import dataclass
from pathlib import Path

from taycell.errors import ParameterError

KITS = {"sky130": "sky130A"}

# nwell.8 is a derived-layer rule in the Magic deck, so `tech drc` cannot report it
HV_NWELL_SPACE_NM = 2000

# LU.2 and LU.3
TAP_REACH_NM = 15000


# largest W and L are the outer edges of the model bins (nhv_model, phv_model), past which no bin applies
@dataclass(frozen=True)
class DeviceKind:
    name: str
    model: str
    symbol: str
    polarity: str
    min_w_um: float
    min_l_um: float
    max_w_um: float
    max_l_um: float
    diff: str
    tap: str
    tap_contact: str
    well: str


DEVICES = {
    "nfet_g5v0d10v5": DeviceKind(
        name="nfet_g5v0d10v5",
        model="sky130_fd_pr__nfet_g5v0d10v5",
        symbol="sky130_fd_pr/nfet_g5v0d10v5.sym",
        polarity="n",
        min_w_um=0.42,
        min_l_um=0.5,
        max_w_um=1010.0,
        max_l_um=20.2,
        diff="mvndiff",
        tap="mvpsubdiff",
        tap_contact="mvpsubdiffcont",
        well="psub",
    ),
    "pfet_g5v0d10v5": DeviceKind(
        name="pfet_g5v0d10v5",
        model="sky130_fd_pr__pfet_g5v0d10v5",
        symbol="sky130_fd_pr/pfet_g5v0d10v5.sym",
        polarity="p",
        min_w_um=0.42,
        min_l_um=0.5,
        max_w_um=1010.0,
        max_l_um=20.2,
        diff="mvpdiff",
        tap="mvnsubdiff",
        tap_contact="mvnsubdiffcont",
        well="nwell",
    ),
}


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
