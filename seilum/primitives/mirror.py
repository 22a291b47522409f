# ----------------------------------------------------------------------------
# mirror.py: ratioed current mirror with gate clamp
# ----------------------------------------------------------------------------

from .units import UnitArray

DRAINS = {"A": "in", "B": "out"}


class Mirror(UnitArray):
    PREFIX = "mirror"
    PORTS = ("in", "out", "clamp", "s", "b")
    NETS = {"A": ("in", "in", "s"), "B": ("in", "out", "s"), "D": ("b", "b", "b")}
    GATE_TRACKS = ("in", "b")
    STRIP_TRACKS = ("in", "out", "s", "b")

    # Gate clamp to s
    BESIDE = {"MC": (0.42, 0.15, "clamp", "in", "s")}


# Gate nets the checks skip
BESIDE_GATES = tuple(gate for _, _, gate, _, _ in Mirror.BESIDE.values())
