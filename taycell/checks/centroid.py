import math
from dataclasses import dataclass
from itertools import combinations

from taycell.checks import Failure
from taycell.layout import GRID_NM

# keeps a spread of exactly one grid step from failing on rounding
SLACK_NM = 1e-6


@dataclass(frozen=True)
class Spread:
    group: str
    distance: float
    first: str
    second: str

    def passed(self):
        return self.distance <= GRID_NM + SLACK_NM


def centroid(places):
    area = sum(place.area for place in places)
    return (sum(place.x * place.area for place in places) / area,
            sum(place.y * place.area for place in places) / area)


def spread(group, places):
    """Largest distance between the centroids of any two devices of a group.

    `places` maps each device of the group to the places of its units.
    """
    if len(places) < 2:
        raise Failure(f"group {group} has {len(places)} device, and a common centroid needs two or more")
    empty = [device for device, found in places.items() if not found]
    if empty:
        raise Failure(f"group {group} has no unit of {', '.join(empty)} in the layout")
    centres = {device: centroid(found) for device, found in places.items()}
    worst = Spread(group, -1.0, "", "")
    for first, second in combinations(centres, 2):
        distance = math.dist(centres[first], centres[second])
        if distance > worst.distance:
            worst = Spread(group, distance, first, second)
    return worst


def largest_spread(groups):
    """The worst spread over every group, from {group: {device: [place]}}."""
    spreads = [spread(group, places) for group, places in groups.items()]
    return max(spreads, key=lambda found: found.distance)
