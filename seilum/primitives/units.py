# ----------------------------------------------------------------------------
# units.py: unit arrays in a common-centroid pattern
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import grid, magicgen, pattern, tech
from ..cell import Cell
from ..errors import PointError
from ..magicgen import Field, number, read_name, token
from ..route import Channel, EdgeRails, GuardRing, Router, connect

UNIT_GAP = 0.40
SPINE_GAP = 0.5
NAME_FIELDS = (Field("<nfet|pfet>", "(nfet|pfet)", "the device type", "nfet or pfet"),
               Field.value("w", "the width"), Field.value("l", "the length", "L"),
               Field.count("f", "the finger count"), Field.count("r", "the ratio"),
               Field("<ROWS>", "([abd]+)", "a row of units", "letters a, b and d", repeats=True), Field.ring())


@dataclass(frozen=True)
class UnitArray:
    kind: str = "nfet"
    w: float = 4.0
    l: float = 1.0
    fingers: int = 1
    ratio: int = 1
    pattern: str = "DABBAD"
    ring: bool = True

    # Set by each primitive. NETS gives the gate, drain and source of each letter, and BESIDE the
    # width, length, gate, drain and source of each fixed device.
    PREFIX = ""
    PORTS = ()
    NETS = {}
    GATE_TRACKS = ()
    STRIP_TRACKS = ()
    BESIDE = {}

    def __post_init__(self):
        tech.device(self.kind)
        if not isinstance(self.ratio, int) or self.ratio < 1:
            raise PointError(f"ratio = {self.ratio!r} must be a whole number N of 1 or more (1:N)")
        magicgen.Request(self.kind, self.w, self.l, self.fingers)
        pattern.check(self.pattern, self.ratio)

    @property
    def rows(self):
        return pattern.parse(self.pattern)

    @property
    def name(self):
        return (f"{self.PREFIX}_{self.kind}_w{token(self.w)}_l{token(self.l)}_f{self.fingers}"
                f"_r{self.ratio}_{pattern.name(self.rows)}_g{int(self.ring)}")

    @classmethod
    def from_name(cls, name):
        kind, w, l, fingers, ratio, rows, ring = read_name(name, cls.PREFIX, NAME_FIELDS)
        return cls(kind, number(w), number(l), int(fingers), int(ratio), "/".join(rows).upper(), ring == "1")

    # Netlist values
    def netlist_values(self):
        units = pattern.counts(self.rows)
        return {"model": tech.device(self.kind)["model"],
                "values": {"w": self.w, "l": self.l, "nf": self.fingers, "ma": units["A"], "mb": units["B"]}}

    # Requests and layout
    def requests(self):
        beside = [magicgen.Request(self.kind, w, l) for w, l, *_ in self.BESIDE.values()]
        return [magicgen.Request(self.kind, self.w, self.l, self.fingers)] + beside

    def build(self, devices):
        unit, *beside = (devices[request] for request in self.requests())
        cell = Cell(self.name)
        router = Router(cell)
        pitch = grid.up(unit.bbox.width() + UNIT_GAP)

        # Unit rows and channels
        top = 0.0
        rows = []
        for r, letters in enumerate(self.rows):
            extra = [gate for _, _, gate, _, _ in self.BESIDE.values()] if r == 0 else []
            gates = Channel(router, list(self.GATE_TRACKS) + extra, top)
            y = gates.bottom - unit.bbox.top
            placed = []
            for i, letter in enumerate(letters):
                x = i * pitch - unit.bbox.left
                placed.append((letter, cell.place(f"{letter}{r}_{i}", unit, x, y)))

            # Fixed devices after row 0
            fixed = []
            if r == 0:
                for (role, (_, _, *nets)), device in zip(self.BESIDE.items(), beside):
                    x = grid.up(max(p.bbox.right for _, p in placed + fixed) + UNIT_GAP) - device.bbox.left
                    fixed.append((nets, cell.place(role, device, grid.nearest(x), gates.bottom - device.bbox.top)))

            bottom = min(p.bbox.bottom for _, p in placed + fixed)
            strips = Channel(router, list(self.STRIP_TRACKS), bottom)
            for letter, device in placed:
                connect(device, gates, strips, *self.NETS[letter])
            for nets, device in fixed:
                connect(device, gates, strips, *nets)
            rows.append((gates, strips, placed + fixed))
            top = strips.bottom

        for gates, strips, _ in rows:
            gates.draw()
            strips.draw()

        # Body ring, or rails on the edges
        tap = "ptap" if self.kind == "nfet" else "ntap"
        body = GuardRing(router, "b", tap, strap="top") if self.ring else EdgeRails(router, "b", tap)
        right = max(p.bbox.right for _, _, row in rows for _, p in row)
        router.finish(body, right + SPINE_GAP, self.PORTS, edges=("top",))
        return cell
