# ----------------------------------------------------------------------------
# ccpair.py: matched device pair in a common-centroid pattern
# ----------------------------------------------------------------------------

from .units import UnitArray

DRAINS = {"A": "da", "B": "db"}


class Ccpair(UnitArray):
    PREFIX = "ccpair"
    PORTS = ("da", "ga", "sa", "db", "gb", "sb", "b")
    NETS = {"A": ("ga", "da", "sa"), "B": ("gb", "db", "sb"), "D": ("b", "b", "b")}
    GATE_TRACKS = ("ga", "gb", "b")
    STRIP_TRACKS = ("da", "db", "sa", "sb", "b")
