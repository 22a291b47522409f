# ----------------------------------------------------------------------------
# resbias.py: series res_high_po bias resistor with enable switch
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .. import grid, magicgen, tech
from ..cell import Cell
from ..errors import PointError
from ..magicgen import Field, number, read_name, token
from ..route import Channel, EdgeRails, GuardRing, Router, connect

# The simulated sheet resistance is 325 ohm/sq (sw_sky130_fd_pr__res_high_po_rs, line 17 of
# libs.tech/combined/continuous/parameters_res_nom.spice). Each device adds one head of
# 345.8 ohm/sq over (w + 0.156) x 1 um (rhead_ps, line 218 of models_resistors.spice), about
# 409 ohm at w = 0.69 um, so every extra segment costs that much.
MODEL = "sky130_fd_pr__res_high_po"
WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}

# Segments are at least 0.51 um long. Magic's generator takes l = 0.50 um, but its DRC sees the body
# 0.16 um shorter (extraction adds it back) and flags P+ poly.1a under 0.35 um.
L_MIN = 0.51
SEGMENT_SPACE = 0.48
SPINE_GAP = 0.5
PORTS = ("p", "n", "en", "b")
NAME_FIELDS = (Field.value("w", "the resistor width"), Field.value("l", "the segment length", "L"),
               Field.count("s", "the segment count"), Field.value("e", "the enable switch width"), Field.ring())

# Enable switch nfet
SWITCH_L = 0.15
SWITCH = "switch"
SWITCH_GAP = 1.0


def _tracks(nets):
    links = sorted(set(nets) - set(PORTS) - {SWITCH}, key=lambda net: int(net[1:]))
    ends = [SWITCH] if SWITCH in nets else []
    return ["b"] + [net for net in PORTS[:3] if net in nets] + links + ends


@dataclass(frozen=True)
class Resbias:
    w: float = 0.69
    l: float = 17.17
    segments: int = 4
    switch_w: float = 2.0
    ring: bool = True

    def __post_init__(self):
        model = self.model
        if token(self.w) not in WIDTHS:
            raise PointError(f"cell {self.name}: w = {self.w:g} um is not a width of {MODEL} "
                             f"({', '.join(f'{w:g}' for w in WIDTHS.values())})")
        if not isinstance(self.segments, int) or self.segments < 1:
            raise PointError(f"cell {self.name}: segments = {self.segments!r} of {model} must be a whole number of 1 or more")
        try:
            grid.steps(self.l, magicgen.DEVICE_GRID, name="l")
        except grid.GridError:
            raise PointError(f"cell {self.name}: l = {self.l:g} um of {model} is off the "
                             f"{magicgen.DEVICE_GRID:g} um grid") from None
        if self.l < L_MIN - 1e-9:
            raise PointError(f"cell {self.name}: l = {self.l:g} um is under the kit's minimum of {L_MIN:g} um for {model}")
        self.switch()

    def switch(self):
        try:
            return magicgen.Request("nfet", self.switch_w, SWITCH_L, 1)
        except (magicgen.DeviceError, grid.GridError) as error:
            raise magicgen.DeviceError(f"cell {self.name}: enable switch nfet: {error}") from error

    @property
    def model(self):
        return f"{MODEL}_{token(self.w)}"

    @property
    def name(self):
        return f"resbias_w{token(self.w)}_l{token(self.l)}_s{self.segments}_e{token(self.switch_w)}_g{int(self.ring)}"

    @classmethod
    def from_name(cls, name):
        w, l, segments, switch_w, ring = read_name(name, "resbias", NAME_FIELDS)
        return cls(number(w), number(l), int(segments), number(switch_w), ring == "1")

    # Netlist values
    def netlist_values(self):
        return {"model": self.model, "generic": f"{MODEL}_0p69", "values": {"l": self.l, "ws": self.switch_w},
                "series": {"XR1": self.segments}}

    # Requests and layout
    def requests(self):
        return [magicgen.ResistorRequest(self.model, self.w, self.l), self.switch()]

    # Nets of each row device
    def links(self):
        nodes = ["p"] + [f"x{k}" for k in range(1, self.segments)] + [SWITCH]
        ends = []
        for j in range(self.segments):
            first, second = nodes[j], nodes[j + 1]
            ends.append((first, second) if j % 2 == 0 else (second, first))
        return [("b", "b")] + ends + [("b", "b")]

    def build(self, devices):
        unit, switch = (devices[request] for request in self.requests())
        cell = Cell(self.name)
        router = Router(cell)
        pitch = grid.up(self.w + SEGMENT_SPACE)
        row = self.links()
        above = [net for net, _ in row] + ["en"]
        below = [net for _, net in row] + [SWITCH, "n"]

        # Resistor row and channels
        top = Channel(router, _tracks(above), 0.0)
        y = top.bottom - unit.bbox.top
        placed = []
        for i in range(len(row)):
            name = "D" if i in (0, len(row) - 1) else "R"
            placed.append(cell.place(f"{name}{i}", unit, i * pitch - unit.bbox.left, y))

        # One rpm and psdm box covers the row, as Magic draws an array, since neighbours sit closer than
        # their spacing.
        implants = [cell.box(layer, cell.region(layer).bbox().to_dtype(cell.layout.dbu)) for layer in ("rpm", "psdm")]

        # Enable switch placement
        foot = min(min(p.bbox.bottom for p in placed), top.bottom - switch.bbox.height())
        x = grid.up(max(box.right for box in implants) + SWITCH_GAP) - switch.bbox.left
        enable = cell.place("MS", switch, grid.nearest(x), grid.nearest(foot - switch.bbox.bottom))

        bottom = Channel(router, list(reversed(_tracks(below))), min(p.bbox.bottom for p in placed + [enable]))
        for device, (high, low) in zip(placed, row):
            lower, upper = (device.trans * end for end in unit.ends)
            top.attach(high, upper)
            bottom.attach(low, lower)
        connect(enable, top, bottom, "en", SWITCH, "n")
        top.draw()
        bottom.draw()

        # Body ring or edge rails, clear of psdm
        margin = tech.rule("implant.space") + tech.rule("implant.diff.enclosure") - GuardRing.GAP
        inner = cell.bbox() + implants[1].enlarged(margin, margin)
        body = GuardRing(router, "b", "ptap", inner, strap="top") if self.ring else EdgeRails(router, "b", "ptap", inner)
        right = max(p.bbox.right for p in placed + [enable])
        router.finish(body, right + SPINE_GAP, PORTS, edges=("top",), straps=True)
        return cell
