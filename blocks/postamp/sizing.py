"""Hand analysis of the post amplifier: sizes from the budget and the device tables, and the predicted figures
at every corner.

    build/venv/bin/python blocks/postamp/sizing.py            prints the prediction tables
    build/venv/bin/python blocks/postamp/sizing.py --write F  also writes the sizes file F
    build/venv/bin/python blocks/postamp/sizing.py --json F   also writes the predictions as JSON
"""
import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from taycell import noise
from taycell.devices import load

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "blocks/devices"
LIMITS = ROOT / "signoff/postamp.limits.toml"
KIT = "sky130A/libs.tech/combined/continuous"
NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
THERMAL = 1.380649e-23 / 1.602176634e-19

# test set-up of the benches
VDD = 5.0
IBIAS = 5e-6
RLOAD = 100e3
CLOAD = 20e-12
RFEEDBACK = 1e6
EDGE = 0.15
NOISE_SPOT_HZ = 1e3
NOISE_BAND_HZ = (1.0, 2e3)

# budget at tt
BUDGET = dict(bias=20e-6, tail=12.5e-6, summing=40e-6, output=40e-6)
OFFSET_BUDGET = 2e-3
PM_TARGET = 65.0

# The bottom folding nodes sit about 0.3 V above VSS, where NCAS holds them so that the pfet pair keeps its
# drains clear at a 0 V common mode. The sinks must stay saturated there at every corner, or the summing
# node loses the sinks' output resistance (106 dB instead of 120 dB at tt with four 8/6 um units a branch).
SINK_VDSAT = 0.25

# Lengths between these take the well current of the combined pfet model once more than 1 V is across.
HAZARD_L_UM = (1.0, 4.0)
HAZARD_V = 1.0


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    """A plain kit device: its unit size, unit count and the largest voltage across it (drain to source)."""

    device: str
    w: float
    l: float
    units: int
    across_v: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    cap: str


@dataclass
class Design:
    """Every size that the analysis chooses or takes as given."""

    pair_n: dict = field(default_factory=lambda: dict(w=20, l=2, units=8))
    pair_p: dict = field(default_factory=lambda: dict(w=20, l=1, units=16, body="source"))
    top: dict = field(default_factory=lambda: dict(w=8, l=6, cascode_w=8, cascode_l=1, ratio=[1, 4, 4], units=2))
    bottom: dict = field(default_factory=lambda: dict(w=8, l=6, cascode_w=8, cascode_l=1, ratio=[1, 1], units=4))
    compensation: dict = field(default_factory=lambda: dict(w=14.6, l=14.6, rows=2, units=8))
    devices: dict = field(default_factory=dict)
    budget: dict = field(default_factory=lambda: dict(BUDGET))


def plain_devices(output_units, source_units=1):
    """The devices that match nothing, with the largest voltage each can see (hand estimates from the
    prototype's operating points and the swing). The pfet sources are units of the top mirror on its gate,
    `source_units` of them for 2.5 uA."""
    n, p = NFET, PFET
    s = source_units
    return {
        # nfet bias units of 2.5 uA from IBIAS
        "MIB": Unit(n, 4, 4, 2, 1.0),
        "MNTREF": Unit(n, 4, 4, 2, 3.8),
        "MNPC": Unit(n, 4, 4, 1, 3.6),
        "MNPAB": Unit(n, 4, 4, 1, 3.0),
        "MSM1": Unit(n, 4, 4, 4, 1.0),
        "MSM2": Unit(n, 4, 4, 4, 4.0),
        # pfet sources on the gate of the top mirror, 2.5 uA a unit
        "MTAIL": Unit(p, 8, 6, 5 * s, 4.2),
        "MPNC": Unit(p, 8, 6, s, 4.0),
        "MPNAB": Unit(p, 8, 6, s, 3.5),
        # cascode bias diodes
        "MPC": Unit(p, 2, 4, 1, 1.8),
        "MNC": Unit(n, 1, 4, 1, 1.3),
        # current switch
        "MSW": Unit(p, 20, 1, 1, 4.5),
        # class-AB control, floating source and their bias stacks
        "MA1": Unit(p, 4, 1, 4, 4.5),
        "MA2": Unit(n, 2, 1, 4, 4.5),
        "MF1": Unit(p, 4, 1, 4, 3.5),
        "MF2": Unit(n, 2, 1, 4, 3.5),
        "MPB1": Unit(p, 10, 1, 1, 1.3),
        "MPB2": Unit(p, 4, 1, 1, 1.3),
        "MNB1": Unit(n, 4, 1, 1, 1.0),
        "MNB2": Unit(n, 2, 1, 1, 1.0),
        # class-AB output
        "MOP": Unit(p, 10, 1, output_units, VDD),
        "MON": Unit(n, 4, 1, output_units, VDD),
    }


def check_well_hazard(devices):
    """Refuse a pfet that can see more than 1 V with L strictly between 1 and 4 um."""
    low, high = HAZARD_L_UM
    for name, unit in devices.items():
        if unit.device == PFET and unit.across_v > HAZARD_V and low < unit.l < high:
            raise SizingError(f"{name}: pfet of L {unit.l:g} um sees up to {unit.across_v:g} V, where the "
                              f"combined model sends drain current into the well; take L of {low:g} um or "
                              f"less, or {high:g} um or more")


# corners, limits and the kit's MIM constants

def corners(limits=LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    return [Corner(entry["name"], entry["process"], entry["temp"], entry.get("cap", "nom"))
            for entry in data["corner"]]


def limit(name, bound, limits=LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    for row in data["spec"]:
        if row["name"] == name:
            return row[bound]
    raise SizingError(f"{limits} has no row {name}")


def mim_constants(cap, pdk_root):
    """Area capacitance (F/um2) and edge growth (um) of cap_mim_m3_1 at a capacitor corner."""
    text = (Path(pdk_root) / KIT / f"parameters_cap_{cap}.spice").read_text()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param {name} = \{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
        if not match:
            raise SizingError(f"no {name} in {cap} capacitor parameters of the kit")
        found[name] = float(match.group(1)) + float(match.group(2))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


# small-signal pieces

def operating(table, corner, w, l, current):
    """gm, gds and Cgg of one device of width w carrying `current`."""
    point = table.at(corner, l, current / w)
    gm = point.gm_id * current
    return point, gm, gm / point.gm_gds, point.cgg_f_per_um * w


def triode_resistance(table, corner, w, l, drive):
    """On-resistance at a gate drive past the sweep: gm at the sweep's top (2.5 V) grown linearly with the
    overdrive, since a device at small VDS conducts the saturated gm at the same gate voltage."""
    top = 2.5
    density = table.top_density(corner, l)
    point = table.at(corner, l, density)
    gm = point.gm_id * density * w
    threshold = top - 2 / point.gm_id
    return 1 / (gm * (drive - threshold) / (top - threshold))


def phase_margin(ugf, quadratic, doublets=()):
    """Margin at the unity-gain frequency of a loop with its dominant pole, the cascoded Miller pair
    1 / (1 + s b + s^2 a) and pole-zero doublets (pole, zero)."""
    omega = 2 * math.pi * ugf
    a, b = quadratic
    lag = math.degrees(math.atan2(omega * b, 1 - omega ** 2 * a))
    lag += sum(math.degrees(math.atan(ugf / pole) - math.atan(ugf / zero)) for pole, zero in doublets)
    return 90.0 - lag


def miller_pair(gm_out, gmc, c_gates, c_fold, cc):
    """The second and third poles of cascoded Miller compensation, as the quadratic they share. With the
    capacitor on the cascode's source, the folding node, the cascode and the output stage give
    Cs s^2 + gmc s + K with K = gm_out gmc Cc / (C1 (CL + Cc)) and Cs = Cx + Cc CL / (CL + Cc). Far apart the
    roots are p2 = gm_out Cc / (C1 (CL + Cc)) and p3 = gmc (CL + Cc) / (Cx (CL + Cc) + Cc CL), both moving
    with Cc; where p2 would lie above p3 they join as a complex pair."""
    k = gm_out * gmc * cc / (c_gates * (CLOAD + cc))
    cs = c_fold + cc * CLOAD / (CLOAD + cc)
    quadratic = (cs / k, gmc / k)
    discriminant = gmc ** 2 - 4 * k * cs
    if discriminant >= 0:
        roots = sorted(((gmc - sign * math.sqrt(discriminant)) / (2 * cs) / (2 * math.pi) for sign in (1, -1)))
        return quadratic, dict(p2=roots[0], p3=roots[1])
    return quadratic, dict(f0=math.sqrt(k / cs) / (2 * math.pi), q=math.sqrt(k * cs) / gmc)


@dataclass
class Figures:
    corner: str
    gain_db: float
    ugf_hz: float
    pm_deg: float
    pm_half_deg: float
    headroom_high_v: float
    headroom_low_v: float
    offset_v: float
    idd_a: float
    idd_high_cm_a: float
    poles_hz: dict
    shares_v: dict
    output_p_w_cross_um: float
    noise_density_v_rthz: float
    noise_rms_v: float
    noise_shares: dict


def predict(design, corner, nfet, pfet, pdk_root):
    """Every figure of the binding rows at one corner, at the bench common mode (2.5 V, pfet pair active)."""
    devices = design.devices
    where = corner.name
    stack = IBIAS / 2

    # currents: the top mirror's reference from IBIAS sets its unit current, on whose gate the pfet sources
    # sit; the tail in the pfet pair, the summing branches, the class-AB translinear loop
    reference = devices["MNTREF"].units * stack
    top_unit = reference / (design.top["ratio"][0] * design.top["units"])
    tail = devices["MTAIL"].units * top_unit
    top_out = top_unit * design.top["ratio"][1] * design.top["units"]
    bottom = top_out + tail / 2
    branch = top_out
    output_units = devices["MOP"].units

    # Output quiescent current: VSG(MOP) + VSG(MA1) = VSG(MPB1) + VSG(MPB2), with MA1 carrying half the
    # branch at MPB2's density, so MOP's unit runs at MPB1's current. The output's VDS (mid-supply)
    # exceeds the diode's VSG, and the early voltage of the table raises the current by that difference.
    out_p = devices["MOP"]
    diode, _, _, _ = operating(pfet, where, out_p.w, out_p.l, stack)
    early = diode.gm_gds / diode.gm_id
    quiescent = output_units * stack * (1 + (VDD / 2 - diode.vgs_v) / early)

    # supply: IBIAS, the bias branches, tail, summing and output
    bias = IBIAS + sum(devices[name].units * stack for name in ("MNTREF", "MNPC", "MNPAB"))
    bias += sum(devices[name].units * top_unit for name in ("MPNC", "MPNAB"))
    idd = bias + tail + 2 * top_out + quiescent

    # with the tail in the nfet pair the branches lose 5 uA each, and MA1's smaller share raises the output
    # current in the ratio of the branch currents (weak inversion)
    high_branch = top_out - tail / 2
    idd_high_cm = bias + tail + 2 * top_out + quiescent * branch / high_branch

    # input pair (pfet active at mid-supply)
    pair_p = design.pair_p
    point_pair, gm_side_unit, gds_pair_unit, _ = operating(pfet, where, pair_p["w"], pair_p["l"],
                                                           tail / 2 / pair_p["units"])
    gm1 = gm_side_unit * pair_p["units"]
    gds_pair = gds_pair_unit * pair_p["units"]

    # summing circuit: top source and cascode of the right branch, bottom sink and cascode
    top_units = design.top["ratio"][2] * design.top["units"]
    point_tm, gm_tm, gds_tm, c_tm = operating(pfet, where, design.top["w"], design.top["l"], top_unit)
    _, gm_tc, gds_tc, c_tc = operating(pfet, where, design.top["cascode_w"], design.top["cascode_l"], top_unit)
    gm_tm, gds_tm, gm_tc, gds_tc, c_tc = (value * top_units for value in (gm_tm, gds_tm, gm_tc, gds_tc, c_tc))
    bottom_units = design.bottom["ratio"][1] * design.bottom["units"]
    bottom_unit = bottom / bottom_units
    point_bm, gm_bm, gds_bm, c_bm = operating(nfet, where, design.bottom["w"], design.bottom["l"], bottom_unit)
    _, gm_bc, gds_bc, c_bc = operating(nfet, where, design.bottom["cascode_w"], design.bottom["cascode_l"],
                                        branch / bottom_units)
    gm_bm, gds_bm, c_bm = (value * bottom_units for value in (gm_bm, gds_bm, c_bm))
    gm_bc, gds_bc, c_bc = (value * bottom_units for value in (gm_bc, gds_bc, c_bc))

    # output stage at its quiescent current
    out_n = devices["MON"]
    _, gm_op, gds_op, c_op = operating(pfet, where, out_p.w, out_p.l, quiescent / output_units)
    _, gm_on, gds_on, c_on = operating(nfet, where, out_n.w, out_n.l, quiescent / output_units)
    gm_out = (gm_op + gm_on) * output_units
    gds_out = (gds_op + gds_on) * output_units
    c_gates = (c_op + c_on) * output_units

    # gain: the summing node sees a cascode upward and downward
    up = gm_tc / gds_tc / gds_tm
    down = gm_bc / gds_bc / (gds_bm + gds_pair)
    summing = 1 / (1 / up + 1 / down)
    load = 1 / (1 / RLOAD + gds_out)
    gain = gm1 * summing * gm_out * load

    # compensation: both capacitors act in parallel for the dominant pole
    area, grow = mim_constants(corner.cap, pdk_root)
    comp = design.compensation
    c_unit = area * (comp["w"] + grow) * (comp["l"] + grow)
    cc = 2 * comp["units"] * c_unit
    ugf = gm1 / (2 * math.pi * cc)

    # cascoded Miller poles: the output gates, and the cascode sources where the capacitors land
    c_fold = c_tm / 3 + c_tc / 3 + c_bm / 3 + c_bc / 3 + pair_p["units"] * pair_p["w"] * 1e-15
    gmc = gm_tc + gm_bc
    quadratic, pair = miller_pair(gm_out, gmc, c_gates, c_fold, cc)

    # the bottom mirror's gate carries half the signal: a doublet at its pole and twice that
    mirror_gates = c_bm * 2
    p_mirror = gm_bm / mirror_gates / (2 * math.pi)
    # the left folding node has no capacitor, so its pole sits at the cascode's gm over the node
    p_left = gm_bc / c_fold / (2 * math.pi)
    doublets = [(p_mirror, 2 * p_mirror), (p_left, 2 * p_left)]
    pm = phase_margin(ugf, quadratic, doublets)

    # headroom: triode resistance at full drive (gate within half a volt of the far rail) times the load
    # current at the edge, the feedback resistor's share included
    load_current = (VDD / 2 - EDGE) / RLOAD + (VDD / 2 - EDGE) / RFEEDBACK
    drive = VDD - 0.5
    ron_p = triode_resistance(pfet, where, out_p.w * output_units, out_p.l, drive)
    ron_n = triode_resistance(nfet, where, out_n.w * output_units, out_n.l, drive)
    headroom_high = load_current * ron_p
    headroom_low = load_current * ron_n
    w_cross = out_p.w * output_units * headroom_high / EDGE

    # offset: the active pair, and each source pair at its own current over the pair's gm
    pair_sigma = pfet.avt_mv_um * 1e-3 / math.sqrt(pair_p["w"] * pair_p["l"] * pair_p["units"])
    top_sigma = point_tm.gm_id * pfet.avt_mv_um * 1e-3 / math.sqrt(design.top["w"] * design.top["l"] * top_units)
    bottom_sigma = point_bm.gm_id * nfet.avt_mv_um * 1e-3 / math.sqrt(design.bottom["w"] * design.bottom["l"]
                                                                      * bottom_units)
    shares = dict(pair=pair_sigma, top=top_sigma * top_out / gm1, bottom=bottom_sigma * bottom / gm1)
    offset = math.sqrt(sum(value ** 2 for value in shares.values()))

    # the half-Cc margin with the same poles, each moved by its own Cc dependence
    half_quadratic, _ = miller_pair(gm_out, gmc, c_gates, c_fold, cc / 2)
    pm_half = phase_margin(2 * ugf, half_quadratic, doublets)

    # input noise: the pair and the summing circuit's sources, each group on both sides
    groups = noise_groups(design, pdk_root, gm1, (point_pair, point_tm, point_bm), (gm_tm, gm_bm))
    spot = noise.density(groups, NOISE_SPOT_HZ, corner.temp)
    rms = math.sqrt(noise.integrated(groups, *NOISE_BAND_HZ, corner.temp))
    noise_shares = {group.name: noise.density([group], NOISE_SPOT_HZ, corner.temp) / spot for group in groups}

    return Figures(corner.name, 20 * math.log10(gain), ugf, pm, pm_half, headroom_high, headroom_low, offset,
                   idd, idd_high_cm, dict(pair, mirror=p_mirror, left=p_left, gm1=gm1, gm_out=gm_out,
                                          c_gates=c_gates, c_fold=c_fold, cc=cc, gmc=gmc),
                   shares, w_cross, math.sqrt(spot), rms, noise_shares)


def noise_groups(design, pdk_root, gm1, points, source_gm):
    """The devices whose noise reaches the input at 2.5 V: both sides of the pfet pair, the top sources of
    pa_top's two outputs and the bottom sinks of pa_bottom. A source's drain noise current is referred to the
    input by the pair's gm, so its gate noise counts with (gm / gm1)^2. The top mirror's reference and the
    tail move both branches alike and cancel at the output, and the cascodes are degenerated by the
    sources below them."""
    point_pair, point_top, point_bottom = points
    gm_top, gm_bottom = source_gm
    pair_p, top, bottom = design.pair_p, design.top, design.bottom
    nflicker, pflicker = noise.kit_flicker(pdk_root, NFET), noise.kit_flicker(pdk_root, PFET)
    top_units = top["ratio"][2] * top["units"]
    bottom_units = bottom["ratio"][1] * bottom["units"]
    return [
        noise.Group("pair", pflicker, gm1, pair_p["w"], pair_p["l"], pair_p["units"], point_pair.vdsat_v, 2),
        noise.Group("top", pflicker, gm_top, top["w"], top["l"], top_units, point_top.vdsat_v,
                    2 * (gm_top / gm1) ** 2),
        noise.Group("bottom", nflicker, gm_bottom, bottom["w"], bottom["l"], bottom_units, point_bottom.vdsat_v,
                    2 * (gm_bottom / gm1) ** 2),
    ]


# choices

def choose(design, corner_list, nfet, pfet, pdk_root, supply_limit):
    """Fill in the sizes that the analysis chooses: source units from the offset budget, output units from
    the supply goal under the phase margin target."""
    typical = next(corner for corner in corner_list if corner.name == "tt")
    budget = design.budget

    # output quiescent current from the budget: one stack unit (2.5 uA) a unit of MOP and MON
    output_units = max(1, round(budget["output"] / (IBIAS / 2)))
    sources = design.top["units"] // 2
    while True:
        design.devices = plain_devices(output_units, sources)
        figures = predict(design, typical, nfet, pfet, pdk_root)
        if figures.idd_a <= sum(budget.values()) or output_units == 1:
            break
        output_units -= 1

    # source units from the offset budget, at the typical corner where the offset row is judged
    for top_units in (2, 4, 6):
        for bottom_units in (4, 8, 12):
            design.top["units"], design.bottom["units"] = top_units, bottom_units
            design.devices = plain_devices(output_units, top_units // 2)
            figures = predict(design, typical, nfet, pfet, pdk_root)
            if figures.offset_v <= OFFSET_BUDGET and sink_vdsat(design, corner_list, nfet) <= SINK_VDSAT:
                break
        else:
            continue
        break
    else:
        raise SizingError(f"no source size within the offset budget of {OFFSET_BUDGET * 1e3:g} mV with the "
                          f"sinks saturated at {SINK_VDSAT:g} V")

    check_well_hazard(design.devices)
    results = [predict(design, corner, nfet, pfet, pdk_root) for corner in corner_list]
    worst_pm = min(results, key=lambda figures: figures.pm_deg)
    if worst_pm.pm_deg < PM_TARGET:
        raise SizingError(f"phase margin {worst_pm.pm_deg:.1f} deg at {worst_pm.corner} is under the "
                          f"{PM_TARGET:g} deg target")
    worst_idd = max(results, key=lambda figures: max(figures.idd_a, figures.idd_high_cm_a))
    highest = max(worst_idd.idd_a, worst_idd.idd_high_cm_a)
    if highest > supply_limit:
        raise SizingError(f"supply current {highest * 1e6:.1f} uA at {worst_idd.corner} is over the "
                          f"{supply_limit * 1e6:g} uA of the supply row")
    return results


def sink_vdsat(design, corner_list, nfet):
    """The bottom sinks' largest VDS,sat over the corners, at their 25 uA."""
    bottom = design.bottom
    units = bottom["ratio"][1] * bottom["units"]
    current = 25e-6 / units
    return max(nfet.at(corner.name, bottom["l"], current / bottom["w"]).vdsat_v for corner in corner_list)


def worst(results, name, largest):
    """The figure named, and its corner, worst first in `results` order where two tie."""
    pick = max if largest else min
    chosen = pick(results, key=lambda figures: getattr(figures, name))
    return getattr(chosen, name), chosen.corner


# the pole model's own check: the same small-signal values as a linear circuit

def macromodel(figures, summing_ohm=1e9, load_ohm=RLOAD):
    """An ngspice deck of the cascoded Miller loop with the values behind `figures`: the pair's current into
    the folding node, half of it through the mirror's and the left folding node's poles, the cascode into
    the summing node, the output stage, Cc from OUT to the folding node and the load. It prints pm_deg."""
    poles = figures.poles_hz
    mirror_c = 1 / (2 * math.pi * poles["mirror"])
    left_c = 1 / (2 * math.pi * poles["left"])
    return f"""* post amplifier pole model as a circuit
Vin in 0 dc 0 ac 1
Gdirect 0 x in 0 {poles['gm1'] / 2:.6g}
Gmirror 0 m in 0 1
Rmirror m 0 1
Cmirror m 0 {mirror_c:.6g}
Gleft 0 l m 0 1
Rleft l 0 1
Cleft l 0 {left_c:.6g}
Gfold 0 x l 0 {poles['gm1'] / 2:.6g}
Cfold x 0 {poles['c_fold']:.6g}
Gcascode 0 g x 0 {poles['gmc']:.6g}
Rcascode x 0 {1 / poles['gmc']:.6g}
Rsumming g 0 {summing_ohm:.6g}
Cgates g 0 {poles['c_gates']:.6g}
Gout out 0 g 0 {poles['gm_out']:.6g}
Rload out 0 {load_ohm:.6g}
Cload out 0 {CLOAD:.6g}
Cc out x {poles['cc']:.6g}
.control
ac dec 50 1e-4 1g
let gain_db = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180 - (phase[0] - phase_ugf)
print pm_deg
.endc
.end
"""


# writing

def sizes_text(design):
    def row(values):
        return "{" + ", ".join(f"{key} = {value}" for key, value in values.items()) + "}"

    kind = {NFET: "nfet_g5v0d10v5", PFET: "pfet_g5v0d10v5"}
    lines = ["# generated by blocks/postamp/sizing.py, do not edit", 'kit = "sky130"', "",
             "[[cell]]", 'name = "pa_pair_n"', 'primitive = "pair"', f'device = "{NFET}"',
             f"w = {design.pair_n['w']}", f"l = {design.pair_n['l']}", f"units = {design.pair_n['units']}", "",
             "[[cell]]", 'name = "pa_pair_p"', 'primitive = "pair"', f'device = "{PFET}"',
             f"w = {design.pair_p['w']}", f"l = {design.pair_p['l']}", f"units = {design.pair_p['units']}",
             f"body = \"{design.pair_p['body']}\"", ""]
    for name, device, mirror in (("pa_top", PFET, design.top), ("pa_bottom", NFET, design.bottom)):
        lines += ["[[cell]]", f'name = "{name}"', 'primitive = "mirror"', f'device = "{device}"',
                  f"w = {mirror['w']}", f"l = {mirror['l']}", f"cascode_w = {mirror['cascode_w']}",
                  f"cascode_l = {mirror['cascode_l']}", f"ratio = {mirror['ratio']}", f"units = {mirror['units']}",
                  'nodes = "ports"', ""]
    comp = design.compensation
    lines += ["[[cell]]", 'name = "pa_comp"', 'primitive = "array"', f"w = {comp['w']}", f"l = {comp['l']}",
              f"rows = {comp['rows']}",
              f'capacitors = [{{name = "C1", units = {comp["units"]}, top = "C1T", bottom = "C1B"}},',
              f'              {{name = "C2", units = {comp["units"]}, top = "C2T", bottom = "C2B"}}]', "",
              "[[cell]]", 'name = "postamp"', 'primitive = "postamp"', 'pair_n = "pa_pair_n"',
              'pair_p = "pa_pair_p"', 'top = "pa_top"', 'bottom = "pa_bottom"', 'compensation = "pa_comp"', "",
              "[cell.devices]"]
    for name, unit in design.devices.items():
        lines.append(f"{name} = " + row(dict(device=f'"{kind[unit.device]}"', w=f"{unit.w:g}", l=f"{unit.l:g}",
                                              units=unit.units)))
    return "\n".join(lines) + "\n"


def table_text(results, design):
    header = ("corner", "gain dB", "UGF MHz", "PM deg", "PM Cc/2", "high mV", "low mV", "offset mV",
              "IDD uA", "IDD 4.5 V uA")
    rows = [header]
    for figures in results:
        rows.append((figures.corner, f"{figures.gain_db:.1f}", f"{figures.ugf_hz / 1e6:.2f}",
                     f"{figures.pm_deg:.1f}", f"{figures.pm_half_deg:.1f}", f"{figures.headroom_high_v * 1e3:.1f}",
                     f"{figures.headroom_low_v * 1e3:.1f}", f"{figures.offset_v * 1e3:.2f}",
                     f"{figures.idd_a * 1e6:.1f}", f"{figures.idd_high_cm_a * 1e6:.1f}"))
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]

    typical = next(figures for figures in results if figures.corner == "tt")
    lines.append("")
    lines.append("offset shares at tt: " + ", ".join(f"{name} {value * 1e3:.2f} mV"
                                                    for name, value in typical.shares_v.items()))
    lines.append(f"input noise at tt: {typical.noise_density_v_rthz * 1e9:.1f} nV/rtHz at "
                 f"{NOISE_SPOT_HZ / 1e3:g} kHz ("
                 + ", ".join(f"{name} {100 * share:.0f} %" for name, share in typical.noise_shares.items())
                 + f"), {typical.noise_rms_v * 1e6:.2f} uV rms from {NOISE_BAND_HZ[0]:g} Hz to "
                   f"{NOISE_BAND_HZ[1] / 1e3:g} kHz")
    width, corner = worst(results, "output_p_w_cross_um", largest=True)
    output = design.devices["MOP"]
    lines.append(f"output pfet: {output.units} units of {output.w:g}/{output.l:g} um ({output.units * output.w:g} um); "
                 f"the high headroom passes {EDGE:g} V below {width:.2f} um at {corner}, "
                 f"{output.units * output.w / width:.0f} times smaller")
    poles = typical.poles_hz
    if "f0" in poles:
        miller = f"p2 and p3 a complex pair at {poles['f0'] / 1e6:.1f} MHz, Q {poles['q']:.2f}"
    else:
        miller = f"p2 {poles['p2'] / 1e6:.1f} MHz, p3 {poles['p3'] / 1e6:.1f} MHz"
    lines.append(f"poles at tt: {miller}, mirror "
                 f"{poles['mirror'] / 1e6:.1f} MHz, left folding node {poles['left'] / 1e6:.1f} MHz; Cc "
                 f"{poles['cc'] * 1e12:.2f} pF, gm1 {poles['gm1'] * 1e6:.1f} uS, gm_out {poles['gm_out'] * 1e3:.2f} mS")
    return "\n".join(lines)


def size(pdk_root, tables=TABLES, limits=LIMITS, design=None):
    nfet, pfet = load(Path(tables), NFET), load(Path(tables), PFET)
    design = design or Design()
    supply_limit = limit("supply_current", "max", limits)
    results = choose(design, corners(limits), nfet, pfet, pdk_root, supply_limit)
    return design, results


def main(argv=None):
    import os

    parser = argparse.ArgumentParser(prog="sizing.py")
    parser.add_argument("--write", metavar="SIZES")
    parser.add_argument("--json", metavar="PREDICTIONS")
    args = parser.parse_args(argv)
    try:
        design, results = size(os.environ["PDK_ROOT"])
    except (SizingError, noise.NoiseError, KeyError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(table_text(results, design))
    if args.write:
        Path(args.write).write_text(sizes_text(design))
    if args.json:
        Path(args.json).write_text(json.dumps({figures.corner: {key: value for key, value in vars(figures).items()}
                                               for figures in results}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
