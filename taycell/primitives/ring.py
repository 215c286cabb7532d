from dataclasses import dataclass

from taycell.errors import ParameterError
from taycell.kit import device_kind
from taycell.layout import snap_up
from taycell.registry import key, primitive

CONTACT_NM = 170
MIN_RING_WIDTH_NM = 410

TAP = {"p": ("mvpsubdiff", "mvpsubdiffcont"), "n": ("mvnsubdiff", "mvnsubdiffcont")}
RING_NET = {"p": "VSS", "n": "VDD"}
OTHER = {"p": "n", "n": "p"}


def check_width(width):
    if width < MIN_RING_WIDTH_NM or width % 10:
        raise ParameterError("width", f"ring width {width} nm must be a multiple of 10 nm and at least "
                             f"{MIN_RING_WIDTH_NM} nm to hold a contacted tap")


def tap_bar(layout, kind, x1, y1, x2, y2):
    """One straight piece of tap, contacted on li and metal1 along its length."""
    tap, contact = TAP[kind]
    layout.rect(tap, x1, y1, x2, y2)
    inset = (min(x2 - x1, y2 - y1) - CONTACT_NM) // 2
    layout.rect(contact, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    layout.rect("locali", x1, y1, x2, y2)
    layout.rect("viali", x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    layout.rect("metal1", x1, y1, x2, y2)


def draw_ring(layout, rules, kind, inner, width, content=None, hollow=False):
    """Closed tap ring around `inner`; an n ring sits in an HV nwell, which covers the whole ring or, when
    `hollow`, only the ring itself. Returns the outer box."""
    check_width(width)
    x1, y1, x2, y2 = inner
    if x2 - x1 < width or y2 - y1 < width:
        raise ParameterError("inner", f"inner box {x2 - x1} x {y2 - y1} nm is too small for a ring")
    if content is not None:
        cx1, cy1, cx2, cy2 = content
        if cx1 < x1 or cy1 < y1 or cx2 > x2 or cy2 > y2:
            raise ParameterError("inner", f"inner box {inner} nm is smaller than its content {content} nm")
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
             (outer[0], outer[1], x1, outer[3]), (x2, outer[1], outer[2], outer[3])]
    if kind == "n":
        for box in sides if hollow else [outer]:
            layout.rect("nwell", *well_box(rules, kind, box))
    for side in sides:
        tap_bar(layout, kind, *side)
    return outer


def ring_gap(rules):
    """Space between a ring and a second ring of the other type around it: the n tap to p tap spacing,
    or the n ring's nwell surround and the nwell to p tap spacing, whichever is larger."""
    return snap_up(max(rules["ptap_ntap_space"], well_grow(rules) + rules["nwell_ptap_space"]))


class MosGroup:
    """The kit device of a group of one MOS device, and the tap ring its well takes."""

    @property
    def kind(self):
        return device_kind(self.device)

    @property
    def ring_kind(self):
        return "p" if self.kind.polarity == "n" else "n"


def check_ring_option(ring):
    if ring not in ("single", "double"):
        raise ParameterError("ring", f"{ring!r} is neither 'single' nor 'double'")


def second_ring(layout, rules, kind, outer, width):
    """A ring of the other type around a ring's outer box, for groups beside the photodiode: a p ring
    outside an n ring's nwell, or an n ring in a well of its own around a p ring. Returns its outer box."""
    gap = ring_gap(rules)
    inner = (outer[0] - gap, outer[1] - gap, outer[2] + gap, outer[3] + gap)
    return draw_ring(layout, rules, OTHER[kind], inner, width, hollow=True)


def rail_ports(rail, kind, ring):
    """Rail ports of a group in a ring of `kind`: its body rail unless that is S, and the other rail for a
    second ring."""
    nets = [] if rail == "S" else [rail]
    if ring == "double":
        nets.append(RING_NET[OTHER[kind]])
    return nets


def pin_rings(layout, rail, kind, ring, outer, edge, width):
    """Pins on the left side of each ring. A ring on S is joined to the S straps and takes a plain label, which
    names its net for the structure check."""
    side = (outer[0], outer[1], outer[0] + width, outer[3])
    if rail == "S":
        layout.label(rail, "metal1", side)
    else:
        layout.pin(rail, "metal1", side)
    if ring == "double":
        layout.pin(RING_NET[OTHER[kind]], "metal1", (edge[0], edge[1], edge[0] + width, edge[3]))


def well_grow(rules):
    # 70 nm past the surround rule, so that an nwell edge never sits on it
    return snap_up(rules["nwell_tap_surround"] + 70)


def well_box(rules, kind, outer):
    if kind != "n":
        return outer
    grow = well_grow(rules)
    return (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)


@primitive("ring")
@dataclass(frozen=True)
class GuardRing:
    """A guard ring around the smallest matched pair (AB over BA with end dummies): p ring on VSS, or n ring in an
    HV nwell on VDD."""

    name: str
    kind: str = key("kind", "text")
    inner_w_um: float = key("inner_w", "positive")
    inner_h_um: float = key("inner_h", "positive")
    width_um: float = key("width", "ring_width", 0.6)
    w_um: float = key("w", "number", 5)
    l_um: float = key("l", "number", 1)

    def __post_init__(self):
        if self.kind not in TAP:
            raise ParameterError("kind", f"ring kind {self.kind!r} is neither 'p' nor 'n'")
        self.row()

    @property
    def net(self):
        return RING_NET[self.kind]

    @property
    def device(self):
        return "nfet_g5v0d10v5" if self.kind == "p" else "pfet_g5v0d10v5"

    def row(self):
        from taycell.primitives.pair import InputPair

        return InputPair(name=self.name, device=self.device, w_um=self.w_um, l_um=self.l_um, units=2,
                         ring_width_um=self.width_um, inner_um=(self.inner_w_um, self.inner_h_um),
                         inner_keys=("inner_w", "inner_h"))

    def cell(self):
        cell = self.row().cell()
        cell.about = f"{self.kind} guard ring, inner {self.inner_w_um} x {self.inner_h_um} um, around a matched pair"
        return cell

    def draw(self, probe):
        return self.row().draw(probe)
