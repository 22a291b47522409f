# ----------------------------------------------------------------------------
# guardring.py: closed tap ring drawn alone
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import grid, tech
from ..cell import Cell
from ..errors import PointError
from ..magicgen import DEVICE_GRID, Field, number, read_name, token
from ..route import GuardRing, Router

# Port b is tied to vss round a p+ ring and to vdd round an n-well ring
TAPS = {"p": "ptap", "n": "ntap"}
PORTS = ("b",)
SIZES = (("w", "width"), ("h", "height"))
NAME_FIELDS = (Field("<p|n>", "(p|n)", "the ring kind (p or n)"),
               Field.value("w", "the opening's width"),
               Field.value("h", "the opening's height", "H"))

# The implant bands of opposite sides leave a hole 0.25 um narrower than the
# opening, which must still meet the implant spacing
SIDE_MIN = grid.up(tech.rule("implant.space") + 2 * tech.rule("implant.diff.enclosure"))


@dataclass(frozen=True)
class Guardring:
    kind: str = "p"
    w: float = 10.0
    h: float = 6.0

    def __post_init__(self):
        if self.kind not in TAPS:
            raise PointError(f"cell {self.name}: kind = {self.kind!r} is neither p (p+ ring for vss) "
                             f"nor n (n-well ring for vdd)")
        for key, _ in SIZES:
            value = getattr(self, key)
            try:
                grid.steps(value, DEVICE_GRID, name=key)
            except grid.GridError as error:
                raise PointError(f"cell {self.name}: {error} (the ring's opening)") from None
            if value < SIDE_MIN - 1e-9:
                raise PointError(f"cell {self.name}: {key} = {value:g} um is under the ring's minimum opening "
                                 f"of {SIDE_MIN:g} um")

    @property
    def name(self):
        return f"guardring_{self.kind}_w{token(self.w)}_h{token(self.h)}"

    @classmethod
    def from_name(cls, name):
        kind, w, h = read_name(name, "guardring", NAME_FIELDS)
        return cls(kind, number(w), number(h))

    # Netlist
    def netlist_values(self):
        return {"model": None, "values": {}}

    # Layout
    def requests(self):
        return []

    def build(self, devices):
        cell = Cell(self.name)
        router = Router(cell)

        # Tap opening of exactly w by h from the origin
        ring = GuardRing(router, "b", TAPS[self.kind], db.DBox(0, 0, self.w, self.h), gap=0)

        # Port spine over the right side of the ring, leaving the opening clear
        x = grid.nearest(self.w + ring.width / 2, grid.PLACEMENT)
        spine = router.spines(x - grid.SPINE / 2, ports=PORTS)["b"]
        ring.close(widen=False)
        boundary = cell.enclose()
        router.edge_pins("b", spine.left, spine.right, boundary.bottom, boundary.top)
        router.check()
        return cell
