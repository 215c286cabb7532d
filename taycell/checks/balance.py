"""Wiring balance of matched nets, from the capacitors of Magic's extraction."""

from collections import defaultdict
from dataclasses import dataclass
from itertools import combinations

from taycell.checks import Failure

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
    """Nets of two devices paired terminal by terminal, as {net: partner} both ways.

    Nets that both devices share are left out, and a net that is shared on one terminal but paired on
    another leaves no exchange that holds for the whole wiring, so it fails.
    """
    ours, theirs = first.first.terminals(), second.first.terminals()
    shared = {net for terminal, net in ours.items() if theirs[terminal] == net}
    swap = {}
    for terminal, net in ours.items():
        other = theirs[terminal]
        if net == other:
            continue
        for one, two in ((net, other), (other, net)):
            if one in shared:
                raise Failure(f"{first.name} and {second.name} share net {one} on one terminal and pair it with "
                              f"{two} on {terminal}, so their nets cannot be exchanged")
            if swap.setdefault(one, two) != two:
                raise Failure(f"{first.name} and {second.name} pair net {one} with both {swap[one]} and {two}")
    return swap


def matched_pairs(schematic):
    """For every two devices of a matched group with equal unit counts: (group, exchange, [(net, partner)]).

    Each pair of nets is listed once, with the net of the device that comes first in the schematic.
    """
    marks = []
    for device in schematic:
        if device.matched and device.matched not in marks:
            marks.append(device.matched)
    if not marks:
        raise Failure("the schematic names no matched group")

    found = []
    for mark in marks:
        members = [device for device in schematic if device.matched == mark]
        twins = [(first, second) for first, second in combinations(members, 2)
                 if len(first.units) == len(second.units)]
        if not twins:
            counts = ", ".join(f"{device.name} {len(device.units)}" for device in members)
            raise Failure(f"group {mark} has no two devices with the same number of units ({counts}), "
                          f"so no nets to compare")
        pairs_of_group = []
        for first, second in twins:
            swap = exchange(first, second)
            nets = []
            for net in first.first.terminals().values():
                if net in swap and (net, swap[net]) not in nets:
                    nets.append((net, swap[net]))
            if nets:
                pairs_of_group.append((mark, swap, nets))
        if not pairs_of_group:
            raise Failure(f"the devices of group {mark} that pair up have the same nets, so no nets to compare")
        found += pairs_of_group
    return found


def worst_difference(schematic, extraction, path):
    """The comparison nearest to or furthest past its limit, over every matched pair of nets."""
    if not extraction.capacitors:
        raise Failure(f"{path} lists no wiring capacitors")
    coupling = defaultdict(float)
    totals = defaultdict(float)
    for capacitor in extraction.capacitors:
        value = capacitor.farads * 1e15
        coupling[capacitor.first, capacitor.second] += value
        coupling[capacitor.second, capacitor.first] += value
        totals[capacitor.first] += value
        totals[capacitor.second] += value

    pairs = matched_pairs(schematic)
    named = extraction.nets()
    for mark, _, nets in pairs:
        for net in (net for pair in nets for net in pair):
            if net not in named:
                raise Failure(f"{path} never names net {net} of group {mark}")

    worst = None
    for _, swap, nets in pairs:
        neighbours = sorted(set(totals) | set(swap))
        for first, second in nets:
            found = [Difference(first, second, "", "", totals[first], totals[second])]
            for neighbour in neighbours:
                if neighbour in (first, second):
                    continue
                image = swap.get(neighbour, neighbour)
                found.append(Difference(first, second, neighbour, image,
                                        coupling[first, neighbour], coupling[second, image]))
            for difference in found:
                if worst is None or difference.score() > worst.score():
                    worst = difference
    return worst
