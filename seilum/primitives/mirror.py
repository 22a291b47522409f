# ----------------------------------------------------------------------------
# mirror.py: ratioed current mirror in a common-centroid pattern
# ----------------------------------------------------------------------------

from .units import UnitArray

DRAINS = {"A": "in", "B": "out"}


class Mirror(UnitArray):
    PREFIX = "mirror"
    PORTS = ("in", "out", "s", "b")
    NETS = {"A": ("in", "in", "s"), "B": ("in", "out", "s"), "D": ("b", "b", "b")}
    GATE_TRACKS = ("in", "b")
    STRIP_TRACKS = ("in", "out", "s", "b")
