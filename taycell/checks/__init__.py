"""Common-centroid and structure checks of built cells."""


class Failure(Exception):
    """A cell fails a check, for the reason given."""
