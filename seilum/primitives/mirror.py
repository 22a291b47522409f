# ----------------------------------------------------------------------------
# mirror.py: ratioed current mirror in a common-centroid pattern
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from .. import grid, magicgen, pattern, tech
from ..cell import Cell
from ..magicgen import number, token
from ..route import Channel, Router, TapRail, connect

UNIT_GAP = 0.40
RAIL_MARGIN = 0.5
SPINE_GAP = 0.5
PORTS = ("in", "out", "s", "b")
DRAINS = {"A": "in", "B": "out"}
NAME = re.compile(r"^mirror_(nfet|pfet)_w(\w+?)_l(\w+?)_f(\d+)_r(\d+)_([abd_]+)$")


@dataclass(frozen=True)
class Mirror:
    kind: str = "nfet"
    w: float = 4.0
    l: float = 1.0
    fingers: int = 1
    ratio: int = 1
    pattern: str = "DABBAD"

    def __post_init__(self):
        tech.device(self.kind)
        if not isinstance(self.ratio, int) or self.ratio < 1:
            raise ValueError(f"ratio = {self.ratio!r} must be a whole number N of 1 or more (1:N)")
        magicgen.Request(self.kind, self.w, self.l, self.fingers)
        pattern.check(self.pattern, self.ratio)

    @property
    def rows(self):
        return pattern.parse(self.pattern)

    @property
    def name(self):
        return (f"mirror_{self.kind}_w{token(self.w)}_l{token(self.l)}_f{self.fingers}"
                f"_r{self.ratio}_{pattern.name(self.rows)}")

    @classmethod
    def from_name(cls, name):
        match = NAME.match(name)
        if not match:
            raise ValueError(f"cell {name} is not a mirror name (mirror_KIND_wW_lL_fF_rN_PATTERN)")
        kind, w, l, fingers, ratio, rows = match.groups()
        return cls(kind, number(w), number(l), int(fingers), int(ratio), rows.replace("_", "/").upper())

    # Netlist
    def netlist_values(self):
        units = pattern.counts(self.rows)
        return {"model": tech.device(self.kind)["model"],
                "values": {"w": self.w, "l": self.l, "nf": self.fingers, "ma": units["A"], "mb": units["B"]}}

    # Layout
    def requests(self):
        return [magicgen.Request(self.kind, self.w, self.l, self.fingers)]

    def build(self, devices):
        unit = devices[self.requests()[0]]
        cell = Cell(self.name)
        router = Router(cell)
        pitch = grid.up(unit.bbox.width() + UNIT_GAP)
        nets = {"A": ("in", "in", "s"), "B": ("in", "out", "s"), "D": ("b", "b", "b")}

        # Rows of units, each between its gate and strip channels
        top = 0.0
        rows = []
        for r, letters in enumerate(self.rows):
            gates = Channel(router, ["in", "b"], top)
            y = gates.bottom - unit.bbox.top
            placed = []
            for i, letter in enumerate(letters):
                x = i * pitch - unit.bbox.left
                placed.append((letter, cell.place(f"{letter}{r}_{i}", unit, x, y)))
            bottom = min(p.bbox.bottom for _, p in placed)
            strips = Channel(router, ["in", "out", "s", "b"], bottom)
            for letter, device in placed:
                g, d, s = nets[letter]
                connect(device, gates, strips, g, d, s)
            rows.append((gates, strips, placed))
            top = strips.bottom

        for gates, strips, _ in rows:
            gates.draw()
            strips.draw()

        # Body tap and well
        left = min(p.bbox.left for _, _, row in rows for _, p in row)
        right = max(p.bbox.right for _, _, row in rows for _, p in row)
        rail_y = grid.snap(top - RAIL_MARGIN)
        rail = TapRail(router, "b", "ptap" if self.kind == "nfet" else "ntap", left, right, rail_y)
        if self.kind == "pfet":
            units = db.DBox(left, rail_y, right, max(p.bbox.top for _, _, row in rows for _, p in row))
            cell.box("nwell", units + rail.well)

        router.spines(right + SPINE_GAP)
        for port in PORTS:
            router.label(port)
        router.check()
        return cell

