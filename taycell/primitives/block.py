from dataclasses import dataclass

from taycell.cell import Cell, Instance, Port, mos
from taycell.errors import ParameterError
from taycell.kit import device_kind
from taycell.primitives.capacitors import CapacitorArray
from taycell.primitives.mirror import CascodeMirror
from taycell.primitives.pair import InputPair
from taycell.registry import key, primitive


@dataclass(frozen=True)
class Part:
    """A plain kit device of a block, drawn as `units` equal units."""

    name: str
    device: str
    w_um: float
    l_um: float
    units: int


# drain, gate, source and body of every plain device of the post amplifier
POSTAMP_NETS = {
    # bias from IBIAS
    "MIB": ("IBIAS", "IBIAS", "VSS", "VSS"),
    "MNTREF": ("TREF", "IBIAS", "VSS", "VSS"),
    "MNPC": ("PCAS", "IBIAS", "VSS", "VSS"),
    "MNPAB": ("PAB", "IBIAS", "VSS", "VSS"),
    "MTAIL": ("SP", "TREF", "VDD", "VDD"),
    "MPNC": ("NCAS", "TREF", "VDD", "VDD"),
    "MPNAB": ("NAB", "TREF", "VDD", "VDD"),
    "MPC": ("PCAS", "PCAS", "VDD", "VDD"),
    "MNC": ("NCAS", "NCAS", "VSS", "VSS"),

    # current switch and the nfet pair's tail
    "MSW": ("SWD", "PCAS", "SP", "VDD"),
    "MSM1": ("SWD", "SWD", "VSS", "VSS"),
    "MSM2": ("SN", "SWD", "VSS", "VSS"),

    # class-AB control, its bias and the output stage
    "MA1": ("GN", "PAB", "GP", "VDD"),
    "MA2": ("GP", "NAB", "GN", "VSS"),
    "MF1": ("NLB", "PAB", "NLT", "VDD"),
    "MF2": ("NLT", "NAB", "NLB", "VSS"),
    "MPB1": ("P1", "P1", "VDD", "VDD"),
    "MPB2": ("PAB", "PAB", "P1", "VDD"),
    "MNB1": ("N1", "N1", "VSS", "VSS"),
    "MNB2": ("NAB", "NAB", "N1", "VSS"),
    "MOP": ("OUT", "GP", "VDD", "VDD"),
    "MON": ("OUT", "GN", "VSS", "VSS"),
}

# nets of the placed cells' ports, by the block's key for each cell
PAIR_N_NETS = {"D1": "FTL", "D2": "FTR", "G1": "INN", "G2": "INP", "S": "SN"}
PAIR_P_NETS = {"D1": "FBL", "D2": "FBR", "G1": "INN", "G2": "INP", "S": "SP"}
TOP_NETS = {"IREF": "TREF", "OUT1": "NLT", "OUT2": "GP", "X0": "TX0", "X1": "FTL", "X2": "FTR", "VCASC": "PCAS",
            "S": "VDD"}
BOTTOM_NETS = {"IREF": "NLB", "OUT1": "GN", "X0": "FBL", "X1": "FBR", "VCASC": "NCAS", "S": "VSS"}
RAILS = {"VDD": "VDD", "VSS": "VSS"}


@primitive("postamp")
@dataclass(frozen=True)
class PostAmplifier:
    """The post amplifier: a complementary input pair into a folded cascode, a class-AB output stage with
    cascoded Miller compensation, and the bias devices around them. The pairs, the summing
    mirrors and the compensation array are placed gallery cells, and every other device is a plain kit
    device of the `devices` table."""

    drawn = False

    name: str
    pair_n: InputPair = key("pair_n", "placed_pair")
    pair_p: InputPair = key("pair_p", "placed_pair")
    top: CascodeMirror = key("top", "placed_mirror")
    bottom: CascodeMirror = key("bottom", "placed_mirror")
    compensation: CapacitorArray = key("compensation", "placed_array")
    devices: tuple = key("devices", "devices")

    def __post_init__(self):
        self.check_placed("pair_n", self.pair_n, "n")
        self.check_placed("pair_p", self.pair_p, "p")
        self.check_placed("top", self.top, "p")
        self.check_placed("bottom", self.bottom, "n")
        self.check_mirror("top", self.top, 2)
        self.check_mirror("bottom", self.bottom, 1)
        if len(self.compensation.capacitors) != 2:
            raise ParameterError("compensation", f"{self.compensation.name} holds "
                                 f"{len(self.compensation.capacitors)} capacitor(s), but the block takes two, one "
                                 f"from OUT to each folding node")
        self.check_devices()
        self.cell()

    @staticmethod
    def check_placed(parameter, placed, polarity):
        if placed.kind.polarity != polarity:
            raise ParameterError(parameter, f"{placed.name} is a {placed.device} {placed.primitive}, but the block "
                                 f"takes {polarity}fet_g5v0d10v5 there")

    @staticmethod
    def check_mirror(parameter, mirror, outputs):
        if mirror.outputs != outputs:
            raise ParameterError(parameter, f"{mirror.name} has {mirror.outputs} output(s), but the block takes "
                                 f"{outputs}")
        if mirror.nodes != "ports":
            raise ParameterError(parameter, f"{mirror.name} keeps its nodes X0 to X{outputs} inside, but the "
                                 f"block joins them (nodes = \"ports\")")

    def check_devices(self):
        names = [part.name for part in self.devices]
        missing = [name for name in POSTAMP_NETS if name not in names]
        extra = [name for name in names if name not in POSTAMP_NETS]
        if missing:
            raise ParameterError("devices", f"cell {self.name} lacks device(s) {', '.join(missing)}")
        if extra:
            raise ParameterError("devices", f"cell {self.name} has device(s) {', '.join(extra)} that the block "
                                 f"does not wire")
        for part in self.devices:
            body = POSTAMP_NETS[part.name][3]
            wanted = "p" if body == "VDD" else "n"
            if device_kind(part.device).polarity != wanted:
                raise ParameterError("devices", f"cell {self.name} gives {part.name} as {part.device}, but its "
                                     f"body is on {body}, so it takes {wanted}fet_g5v0d10v5")

    def placed(self):
        """(instance, key, cell, nets on its ports) of every placed cell."""
        capacitors = self.compensation.capacitors
        compensation = {capacitors[0].top: "FTR", capacitors[0].bottom: "OUT",
                        capacitors[1].top: "FBR", capacitors[1].bottom: "OUT"}
        return [("XPN", "pair_n", self.pair_n, PAIR_N_NETS), ("XPP", "pair_p", self.pair_p, PAIR_P_NETS),
                ("XTOP", "top", self.top, TOP_NETS), ("XBOT", "bottom", self.bottom, BOTTOM_NETS),
                ("XCC", "compensation", self.compensation, compensation)]

    def cell(self):
        ports = [Port("VDD", "inout"), Port("VSS", "inout"), Port("INP", "in"), Port("INN", "in"),
                 Port("OUT", "out"), Port("IBIAS", "in")]
        devices = []
        for part in self.devices:
            drain, gate, source, body = POSTAMP_NETS[part.name]
            devices.append(mos(part.name, part.device, part.w_um, part.l_um, drain, gate, source, body,
                               units=part.units))

        instances = []
        for name, parameter, placed, nets in self.placed():
            model = placed.cell()
            wired = {**nets, **RAILS}
            open_ports = [port for port in model.port_names() if port not in wired]
            if open_ports:
                raise ParameterError(parameter, f"{placed.name} has port(s) {', '.join(open_ports)} that the block "
                                     f"does not wire")
            instances.append(Instance(name, model, {port: wired[port] for port in model.port_names()}))
        return Cell(self.name, ports, devices, instances=instances,
                    about="post amplifier: complementary input, folded cascode, class-AB output")
