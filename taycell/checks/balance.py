"""Wiring balance of matched nets, from the capacitors of Magic's extraction."""

from collections import Counter, defaultdict
from dataclasses import dataclass, replace
from itertools import combinations

from taycell.checks import Failure
from taycell.checks.groups import matched_marks
from taycell.checks.netlists import SchematicDevice, flat_name, net_key

SHARE = 0.05
FLOOR_FF = 0.5

# keeps a difference of exactly the limit from failing on rounding
SLACK_FF = 1e-9


@dataclass(frozen=True)
class Difference:
    """Capacitance of two matched nets to a neighbour and its image, or in total when neighbour is empty."""

    first: str
    second: str
    neighbour: str
    image: str
    first_ff: float
    second_ff: float

    @property
    def larger(self):
        return max(self.first_ff, self.second_ff)

    @property
    def difference(self):
        return abs(self.first_ff - self.second_ff)

    @property
    def limit(self):
        return max(SHARE * self.larger, FLOOR_FF)

    @property
    def percent(self):
        return 100 * self.difference / self.larger if self.larger else 0.0

    def score(self):
        return self.difference / self.limit

    def passed(self):
        return self.difference <= self.limit + SLACK_FF

    def where(self):
        if not self.neighbour:
            return f"{self.first}, {self.second} total"
        if self.neighbour == self.image:
            return f"{self.first}, {self.second} to {self.neighbour}"
        return f"{self.first} to {self.neighbour}, {self.second} to {self.image}"

    def values(self):
        if not self.neighbour:
            return f"{self.first} in total {self.first_ff:.2f} fF, {self.second} in total {self.second_ff:.2f} fF"
        return (f"{self.first} to {self.neighbour} {self.first_ff:.2f} fF, "
                f"{self.second} to {self.image} {self.second_ff:.2f} fF")


def exchange(first, second):
    """Nets of two devices paired terminal by terminal, or node by node along two resistor strings, as
    ({net: partner} both ways, reason).

    Nets that both devices share are left out. A net that is shared on one terminal and paired on another,
    or paired with two nets, leaves no exchange, and the reason says why.
    """
    ours, theirs = dict(first.pins()), dict(second.pins())
    if set(ours) != set(theirs):
        return None, f"{first.name} and {second.name} are not devices of one kind"
    shared = {net for terminal, net in ours.items() if theirs[terminal] == net}
    swap = {}
    for terminal, net in ours.items():
        other = theirs[terminal]
        if net == other:
            continue
        for one, two in ((net, other), (other, net)):
            if one in shared:
                return None, (f"{first.name} and {second.name} share net {one} on one terminal and pair it with "
                              f"{two} on {terminal}")
            if swap.setdefault(one, two) != two:
                return None, f"{first.name} and {second.name} pair net {one} with both {swap[one]} and {two}"
    if not swap:
        return None, f"{first.name} and {second.name} have the same nets"
    return swap, ""


@dataclass
class Exchange:
    """Nets exchanged together, and the device pairs whose exchanges make it up. `joined` holds each diode
    net with the net it is exchanged for, when the exchange is a symmetry only with the diode net's gates
    set apart."""

    swap: dict
    pairs: list
    joined: tuple = ()

    def nets(self, schematic):
        """Each pair of compared nets once, the net of the device that comes first in the schematic first.
        A diode net and its partner are not compared."""
        left_out = {net for pair in self.joined for net in pair}
        found = []
        for device in schematic:
            for _, net in device.pins():
                if net not in self.swap or net in left_out:
                    continue
                if (self.swap[net], net) not in found and (net, self.swap[net]) not in found:
                    found.append((net, self.swap[net]))
        return found

    def joined_text(self):
        """The diode nets with their partners, which are compared only as one neighbour, for the table."""
        if not self.joined:
            return ""
        return "".join(f" with {flat_name(net)}+{flat_name(partner)} as one neighbour" for net, partner in self.joined)

    def text(self, schematic):
        return ", ".join(f"{flat_name(net)}/{flat_name(partner)}" for net, partner in self.nets(schematic))

    def names(self):
        return ", ".join(f"{first.name}/{second.name}" for first, second in self.pairs)

    def groups(self):
        marks = list(dict.fromkeys(first.matched for first, _ in self.pairs))
        return f"group {marks[0]}" if len(marks) == 1 else f"groups {', '.join(marks)}"


def image(device, swap):
    """The units of a device, by model, size and nets, after an exchange of nets."""
    return tuple(sorted(unit.moved(lambda net: swap.get(net, net)).signature() for unit in device.units))


def describe(device, swap):
    moved = device.first.moved(lambda net: swap.get(net, net))
    if len(device.units) == 1 or len({unit.signature() for unit in device.units}) == 1:
        return f"{len(device.units)} units of {moved.text()}"
    nodes = [swap.get(net, net) for _, net in device.pins()]
    return (f"{len(device.units)} units of {moved.model} {moved.w:g}/{moved.l:g} in a string from {nodes[0]} to "
            f"{nodes[-2]}, body {nodes[-1]}")


def lacking(schematic, swap):
    """None when the exchange maps every device onto one of the same kind, else the first device that it
    turns into one that the schematic lacks."""
    have = Counter(image(device, {}) for device in schematic)
    made = Counter(image(device, swap) for device in schematic)
    if have == made:
        return None
    for device in schematic:
        found = image(device, swap)
        if made[found] > have[found]:
            return device
    raise Failure("an exchange of nets changes the devices of the schematic, and no device shows how")


def grow(start, candidates):
    """The exchange of one device pair, joined by every other pair whose exchange shares nets with it and
    agrees on all of them, until no more join."""
    swap, pairs = dict(start[1]), [start[0]]
    joined = True
    while joined:
        joined = False
        for pair, other in candidates:
            if pair in pairs:
                continue
            shared = set(swap) & set(other)
            if shared and all(swap[net] == other[net] for net in shared):
                swap.update(other)
                pairs.append(pair)
                joined = True
    return Exchange(swap, pairs)


def twins(members):
    """Pairs of devices of one group with equal unit counts, whose exchange may pair their nets."""
    return [(first, second) for first, second in combinations(members, 2) if len(first.units) == len(second.units)]


def unpaired_groups(schematic):
    """Marks of the groups with no two devices of equal unit counts, which have no paired nets to compare."""
    return [mark for mark in matched_marks(schematic)
            if not twins([device for device in schematic if device.matched == mark])]


def combined(schematic, exchanges):
    """Exchanges of one group that share no net, joined into one where the join is a symmetry too.

    A group laid out about one centre exchanges all its pairs at once when it is turned, so the first
    resistor of one pair may sit beside the first of another while their partners sit side by side. Compared
    one pair at a time, that reads as a difference that the layout does not have.
    """
    joined, done = [], set()
    for index, first in enumerate(exchanges):
        if index in done:
            continue
        marks = {device.matched for device, _ in first.pairs}
        swap, pairs = dict(first.swap), list(first.pairs)
        for other_index in range(index + 1, len(exchanges)):
            other = exchanges[other_index]
            if other_index in done or {device.matched for device, _ in other.pairs} != marks:
                continue
            if set(other.swap) & set(swap):
                continue
            trial = {**swap, **other.swap}
            if lacking(schematic, trial) is None:
                swap, pairs = trial, pairs + list(other.pairs)
                done.add(other_index)
        joined.append(Exchange(swap, pairs))
    return joined


def search(schematic, marks):
    """Exchanges grown from the equal device pairs of `marks` that map the schematic onto itself, each once,
    and the reasons why the others do not, by mark."""
    candidates, refused = [], {mark: [] for mark in marks}
    for mark in marks:
        for pair in twins([device for device in schematic if device.matched == mark]):
            swap, reason = exchange(*pair)
            if swap is None:
                refused[mark].append(reason)
            else:
                candidates.append((pair, swap))

    found, seen = [], set()
    for candidate in candidates:
        grown = grow(candidate, candidates)
        key = frozenset(grown.swap.items())
        if key in seen:
            continue
        seen.add(key)
        device = lacking(schematic, grown.swap)
        if device is None:
            found.append(grown)
            continue
        reason = (f"{grown.names()} ({grown.text(schematic)}) would turn {device.name} into "
                  f"{describe(device, grown.swap)}, which the schematic lacks")
        for mark in {first.matched for first, _ in grown.pairs}:
            refused[mark].append(reason)
    return found, refused


def diode_nets(schematic):
    """Nets on the gates of matched transistors that are also the drain or source of a matched transistor,
    as the reference of a mirror is through its cascode."""
    transistors = [unit for device in schematic if device.matched and device.first.family == "mos"
                   for unit in device.units]
    channels = {net for unit in transistors for net in (unit.d, unit.s)}
    return sorted({unit.g for unit in transistors} & channels)


def gate_side(net):
    # a space is never part of a netlist's net name
    return f"{net} gates"


def gates_apart(schematic, nets):
    """The schematic with every gate on one of `nets` moved to a net of its own."""
    def moved(unit):
        if unit.family == "mos" and unit.g in nets:
            return replace(unit, g=gate_side(unit.g))
        return unit

    return [SchematicDevice(device.name, [moved(unit) for unit in device.units], device.matched)
            for device in schematic]


def diode_exchanges(schematic, marks):
    """Exchanges of the groups `marks` that are symmetries of the schematic once the gates on its diode nets
    are set apart, and that leave a pair of nets besides the diode pairs to compare.

    A 1:1 mirror is the case: exchanging the reference with the output moves IREF onto OUT1, but IREF also
    carries every gate. We split IREF into the reference drain, which is exchanged for OUT1, and the gate
    wiring, which must stay where it is. The extraction gives IREF as one net, so IREF and OUT1 are not
    compared with each other, and as neighbours of X0 and X1 they are taken together, a sum that the split
    leaves unchanged. An exchange that would move the gate wiring is refused, because that is a diode
    connection on one side only, not one that both sides share.
    """
    nets = diode_nets(schematic)
    if not nets:
        return []
    found, _ = search(gates_apart(schematic, nets), marks)
    fixed = {gate_side(net) for net in nets}
    devices = {device.name: device for device in schematic}
    kept = []
    for symmetry in found:
        joined = tuple((net, symmetry.swap[net]) for net in nets if net in symmetry.swap)
        if not joined or fixed & set(symmetry.swap):
            continue
        pairs = [(devices[first.name], devices[second.name]) for first, second in symmetry.pairs]
        kept.append(Exchange(symmetry.swap, pairs, joined))
    return [symmetry for symmetry in kept if symmetry.nets(schematic)]


def takes_part(mark, exchanges):
    return any(first.matched == mark for symmetry in exchanges for first, _ in symmetry.pairs)


def matched_exchanges(schematic):
    """Exchanges of nets that start from two devices of a matched group with equal unit counts and are
    symmetries of the schematic, each once. A group that takes part in none is tried again with the gates
    on its diode nets set apart. A group with such devices that still takes part in none fails; a group with
    none has no paired nets and takes part in none."""
    marks = [mark for mark in matched_marks(schematic) if mark not in unpaired_groups(schematic)]
    found, refused = search(schematic, marks)
    found = combined(schematic, found)

    alone = [mark for mark in marks if not takes_part(mark, found)]
    if alone:
        found += diode_exchanges(schematic, alone)

    for mark in marks:
        if not takes_part(mark, found):
            reasons = refused[mark]
            more = f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""
            raise Failure(f"no exchange of the nets of group {mark} is a symmetry of the schematic: "
                          f"{reasons[0]}{more}")
    return found


def worst_difference(schematic, extraction, path, exchanges=None):
    """The comparison nearest to or furthest past its limit, over every exchanged pair of nets, or None
    where there is no exchange.

    Schematic nets are found in the extraction by net_key and shown by their flattened schematic names.
    """
    if exchanges is None:
        exchanges = matched_exchanges(schematic)
    if not exchanges:
        return None
    if not extraction.capacitors:
        raise Failure(f"{path} lists no wiring capacitors")
    shown = {net_key(net): net for net in extraction.nets()}
    shown.update({net_key(net): flat_name(net) for device in schematic for net in device.nets()})
    coupling = defaultdict(float)
    totals = defaultdict(float)
    for capacitor in extraction.capacitors:
        value = capacitor.farads * 1e15
        first, second = net_key(capacitor.first), net_key(capacitor.second)
        coupling[first, second] += value
        coupling[second, first] += value
        totals[first] += value
        totals[second] += value

    named = {net_key(net) for net in extraction.nets()}
    compared = []
    for symmetry in exchanges:
        swap = {net_key(net): net_key(partner) for net, partner in symmetry.swap.items()}
        nets = [(net_key(net), net_key(partner)) for net, partner in symmetry.nets(schematic)]
        joined = [(net_key(net), net_key(partner)) for net, partner in symmetry.joined]
        for net in (net for pair in nets + joined for net in pair):
            if net not in named:
                raise Failure(f"{path} never names net {shown[net]} of {symmetry.groups()}")
        compared.append((swap, nets, joined))

    worst = None
    for swap, nets, joined in compared:
        together = {net for pair in joined for net in pair}
        neighbours = sorted((set(totals) | set(swap)) - together)
        for first, second in nets:
            found = [Difference(shown[first], shown[second], "", "", totals[first], totals[second])]
            for neighbour in neighbours:
                if neighbour in (first, second):
                    continue
                image_of = swap.get(neighbour, neighbour)
                found.append(Difference(shown[first], shown[second], shown[neighbour], shown[image_of],
                                        coupling[first, neighbour], coupling[second, image_of]))
            for diode, partner in joined:
                both = f"{shown[diode]}+{shown[partner]}"
                found.append(Difference(shown[first], shown[second], both, both,
                                        coupling[first, diode] + coupling[first, partner],
                                        coupling[second, diode] + coupling[second, partner]))
            for difference in found:
                if worst is None or difference.score() > worst.score():
                    worst = difference
    return worst
