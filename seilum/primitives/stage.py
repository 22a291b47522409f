# ----------------------------------------------------------------------------
# stage.py: starved inverter stage of the feedforward ring
# ----------------------------------------------------------------------------

from dataclasses import dataclass, fields

import klayout.db as db

from .. import grid, magicgen, tech
from ..cell import Cell
from ..errors import PointError
from ..magicgen import Field, number, read_name, token
from ..route import GuardRing, Router, TapRail

PORTS = ("ina", "inb", "out", "vbn", "st", "enb", "vddr", "vdd", "vss")
# vbn crosses each tail in met1 between its source and drain strips
TAIL_L_MIN = 0.5
NAME_KEYS = (("dp_wp", "p"), ("dp_wn", "n"), ("dp_l", "l"), ("ff_wp", "fp"), ("ff_wn", "fn"), ("ff_l", "fl"),
             ("tail_w", "t"), ("tail_l", "tl"), ("start_w", "s"), ("start_l", "sl"), ("header_w", "h"),
             ("header_l", "hl"), ("fingers", "f"))
DEVICES = {"dp": "DP", "ff": "FF", "tail": "tail", "start": "start-up", "header": "header"}
SIZES = {"wp": "pfet width", "wn": "nfet width", "w": "width", "l": "length"}
NAME_FIELDS = tuple(Field.count(short, "the finger count") if key == "fingers" else
                    Field.value(short, f"the {DEVICES[key.split('_')[0]]} {SIZES[key.split('_')[1]]}",
                                "L" if key.endswith("_l") else "W")
                    for key, short in NAME_KEYS) + (Field.ring(),)


@dataclass(frozen=True)
class Stage:
    dp_wp: float = 1.68
    dp_wn: float = 0.42
    dp_l: float = 0.30
    ff_wp: float = 1.68
    ff_wn: float = 0.42
    ff_l: float = 0.15
    tail_w: float = 1.0
    tail_l: float = 2.0
    start_w: float = 0.42
    start_l: float = 0.15
    header_w: float = 4.0
    header_l: float = 0.15
    fingers: int = 1
    ring: bool = True

    def __post_init__(self):
        self.roles()
        if self.tail_l < TAIL_L_MIN - 1e-9:
            raise PointError(f"cell {self.name}: tail length tl = {self.tail_l:g} um is under {TAIL_L_MIN:g} um, "
                             "the channel that vbn crosses between the tail's source and drain")
        if self.fingers != 1:
            raise PointError(f"cell {self.name}: fingers = {self.fingers}, where the compact stage is drawn with "
                             "one finger a device")

    @property
    def name(self):
        parts = []
        for key, short in NAME_KEYS:
            value = getattr(self, key)
            parts.append(f"{short}{value}" if key == "fingers" else f"{short}{token(value)}")
        return "stage_" + "_".join(parts) + f"_g{int(self.ring)}"

    @classmethod
    def from_name(cls, name):
        values = {}
        *texts, ring = read_name(name, "stage", NAME_FIELDS)
        for (key, _), text in zip(NAME_KEYS, texts):
            values[key] = int(text) if key == "fingers" else number(text)
        return cls(**values, ring=ring == "1")

    # Devices by role
    def roles(self):
        f = self.fingers
        found = {}
        for role, device, kind, w, l, fingers in (("MPA", "DP", "pfet", self.dp_wp, self.dp_l, f),
                                                  ("MNA", "DP", "nfet", self.dp_wn, self.dp_l, f),
                                                  ("MTA", "tail", "nfet", self.tail_w, self.tail_l, f),
                                                  ("MPB", "FF", "pfet", self.ff_wp, self.ff_l, f),
                                                  ("MNB", "FF", "nfet", self.ff_wn, self.ff_l, f),
                                                  ("MTB", "tail", "nfet", self.tail_w, self.tail_l, f),
                                                  ("MS", "start-up", "nfet", self.start_w, self.start_l, 1),
                                                  ("MH", "header", "pfet", self.header_w, self.header_l, 1)):
            try:
                found[role] = magicgen.Request(kind, w, l, fingers)
            except (magicgen.DeviceError, grid.GridError) as error:
                raise magicgen.DeviceError(f"cell {self.name}: {device} {kind}: {error}") from error
        return found

    def requests(self):
        return list(self.roles().values())

    # Netlist values
    def netlist_values(self):
        values = {f.name: getattr(self, f.name) for f in fields(self) if f.name not in ("fingers", "ring")}
        values["nf"] = self.fingers
        return {"model": None, "values": values}

    # Cell layout
    def build(self, devices):
        return _Drawing(self, devices).draw()


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

SPACE = tech.rule("met1.space")
DIFF_SPACE = tech.rule("diff.space")
NDIFF_SPACE = tech.rule("nwell.ndiff.space")
WELL = tech.rule("nwell.ntap.enclosure")
IMPLANT = tech.rule("implant.diff.enclosure")
STRIP_DIFF = 0.03
PAD_GAP = 0.04
POLY_SPACE = tech.rule("poly.space")
HEADER_GAP = 0.10
EDGE_GAP = 0.30
STACK_GAP = 0.35
VIA1 = tech.rule("via1.size")
ACROSS = VIA1 + 2 * tech.rule("met1.via1.enclosure")
ALONG = VIA1 + 2 * tech.rule("met1.via1.end")
PIN = 0.34
RUN = 0.75
PAD3 = tech.rule("via2.size") + 2 * tech.rule("met3.via2.enclosure")
RING_GAP = tech.rule("implant.space") + IMPLANT
PAD_WIDEN = 0.045
WIRE = 0.17


def _box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _diff(device):
    strips = device.strips
    return min(b.left for b in strips) - STRIP_DIFF, max(b.right for b in strips) + STRIP_DIFF


class _Drawing:
    def __init__(self, stage, devices):
        self.stage = stage
        self.devices = {role: devices[request] for role, request in stage.roles().items()}
        self.cell = Cell(stage.name)
        self.router = Router(self.cell)
        self.placed = {}
        self.stacks = {}

    def put(self, role, x, y, **how):
        self.placed[role] = self.cell.place(role, self.devices[role], grid.nearest(x), grid.nearest(y), **how)
        return self.placed[role]

    def metal(self, layer, net, box):
        return self.router.metal(layer, net, box)

    # via1 on a vertical or a horizontal met1 strip
    def via1(self, net, x, y, horizontal=False):
        x, y = grid.nearest(x), grid.nearest(y)
        self.cell.box("via1", _box(x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2))
        w, h = (ALONG, ACROSS) if horizontal else (ACROSS + 0.01, ALONG)
        self.metal("met1", net, _box(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
        self.metal("met2", net, _box(x - ACROSS / 2, y - ALONG / 2, x + ACROSS / 2, y + ALONG / 2))
        return db.DPoint(x, y)

    # met2 from a to b, across then down
    def met2(self, net, a, b):
        half = WIRE / 2
        if abs(a.x - b.x) > 1e-6:
            self.metal("met2", net, _box(a.x, a.y - half, b.x, a.y + half))
        if abs(a.y - b.y) > 1e-6:
            self.metal("met2", net, _box(b.x - half, a.y, b.x + half, b.y))

    # Via stack to met3, pinned later on one side
    def stack(self, net, x, y, side, horizontal=False):
        point = self.via1(net, x, y, horizontal)
        self.router.via2(net, point.x, point.y)
        self.stacks[net] = (point, side)
        return point

    def draw(self):
        self.rows()
        self.wire()
        self.rails()
        if self.stage.ring:
            ring = GuardRing(self.router, "vss", "ptap", strap="bottom", gap=RING_GAP)
            ring.close(widen=False)
            bottom = self.bottom_rail.rail
            self.metal("met1", "vss", _box(bottom.left, ring.outer.bottom + ring.width / 2, bottom.left + 1.0,
                                           bottom.bottom))
        self.pins()
        self.router.check()
        return self.cell

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------
    def rows(self):
        d, placed = self.devices, self.placed

        # Pull-ups on a common diffusion bottom, A flipped so that both drains face the middle
        a_right = max(-_diff(d[r])[0] for r in ("MPA", "MNA"))
        b_left = min(_diff(d[r])[0] for r in ("MPB", "MNB"))
        xb = grid.up(a_right - b_left + DIFF_SPACE)
        well = max(d[r].gates[0].bottom - d[r].bbox.bottom for r in ("MPA", "MPB"))
        self.p_bottom = 0.0
        self.n_top = grid.nearest(-well - NDIFF_SPACE)
        self.put("MPA", 0.0, -d["MPA"].gates[0].bottom, flip=True)
        self.put("MPB", xb, -d["MPB"].gates[0].bottom)

        # Pull-downs and start-up upside down, pads at the bottom
        self.put("MNA", 0.0, self.n_top + d["MNA"].gates[0].bottom, flip=True, mirror=True)
        self.put("MNB", xb, self.n_top + d["MNB"].gates[0].bottom, mirror=True)
        xs = grid.up(xb + _diff(d["MNB"])[1] - _diff(d["MS"])[0] + DIFF_SPACE)
        self.put("MS", xs, self.n_top + d["MS"].gates[0].bottom, mirror=True)

        # Tails a quarter turn clockwise, drain strip up, each under its pull-down's source
        tail = d["MTA"]
        strip = tail.drains[0]
        along = (strip.bottom + strip.top) / 2
        n_pads = min(b.bottom for r in ("MNA", "MNB", "MS") for b in placed[r].pads)
        y_t = grid.nearest(n_pads - SPACE - ACROSS / 2 + (strip.left + strip.right) / 2 - PAD_GAP)
        source_a = placed["MNA"].sources[0].center().x
        source_b = placed["MNB"].sources[0].center().x
        x_a = grid.nearest(source_a - along)
        pitch = tail.bbox.height() + POLY_SPACE
        x_b = grid.nearest(max(source_b - along, x_a + pitch))
        self.put("MTA", x_a, y_t, rotate=270)
        self.put("MTB", x_b, y_t, rotate=270)

        # Header a quarter turn counter-clockwise above the pull-ups, drain strip down, pad left
        header = d["MH"]
        strip = header.drains[0]
        pad_top = max(b.top for r in ("MPA", "MPB") for b in placed[r].pads)
        y_h = grid.nearest(pad_top + SPACE + ACROSS / 2 - (strip.left + strip.right) / 2 + HEADER_GAP)
        low = min(p.bbox.left for p in placed.values())
        high = max(p.bbox.right for p in placed.values())
        x_h = grid.nearest(high + header.bbox.bottom)
        if x_h - header.bbox.top > low:
            x_h = grid.nearest((low + high) / 2 + (header.bbox.bottom + header.bbox.top) / 2)
        self.put("MH", x_h, y_h, rotate=90)

    # ------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------
    def wire(self):
        placed = self.placed
        left = min(p.bbox.left for p in placed.values()) - STACK_GAP
        right = max(p.bbox.right for p in placed.values()) + STACK_GAP

        # Gates joined in poly across the well gap
        for upper, lower in (("MPA", "MNA"), ("MPB", "MNB")):
            for top, bottom in zip(placed[upper].gates, placed[lower].gates):
                self.cell.box("poly", _box(top.left, bottom.top, top.right, top.bottom))

        # Pull-up gate pads widened to the met1 minimum area
        for role, net in (("MPA", "ina"), ("MPB", "inb")):
            for pad in placed[role].pads:
                self.metal("met1", net, pad.enlarged(PAD_WIDEN, 0))

        # One implant over each row group, since slivers between devices break the implant spacing
        for layer, low, high in (("psdm", self.n_top, None), ("nsdm", None, self.p_bottom)):
            region = self.cell.region(layer)
            found = [p.bbox().to_dtype(grid.DBU) for p in region.merged().each()]
            found = [b for b in found if (low is None or b.bottom > low) and (high is None or b.top < high)]
            if found:
                self.cell.box(layer, _box(min(b.left for b in found), min(b.bottom for b in found),
                                          max(b.right for b in found), max(b.top for b in found)))

        # Output bar between the rows
        drains = [b for r in ("MPA", "MPB") for b in placed[r].drains]
        drains_n = [b for r in ("MNA", "MNB", "MS") for b in placed[r].drains]
        low, high = self.n_top + SPACE, self.p_bottom - SPACE
        for box in drains:
            self.metal("met1", "out", _box(box.left, low, box.right, box.bottom))
        for box in drains_n:
            self.metal("met1", "out", _box(box.left, box.top, box.right, high))
        first = min(b.left for b in drains + drains_n)
        self.metal("met1", "out", _box(first, low, right, high))
        self.stack("out", right, (low + high) / 2, "right")

        # Inputs from the pull-down pads
        pad_a = placed["MNA"].pads[0]
        self.metal("met1", "ina", _box(left, pad_a.bottom, pad_a.right, pad_a.top))
        self.stack("ina", left, pad_a.center().y, "left", horizontal=True)
        pad_b = placed["MNB"].pads[0]
        source_b = placed["MNB"].sources[0].center().x
        x_i = grid.nearest((pad_a.right + pad_b.left) / 2)
        x_i = grid.nearest(min(max(x_i, pad_a.right + SPACE + ALONG / 2), source_b - ACROSS - SPACE))
        self.metal("met1", "inb", _box(x_i - ALONG / 2, pad_b.bottom, pad_b.right, pad_b.top))
        inb = self.via1("inb", x_i, pad_b.center().y, horizontal=True)

        # Start-up gate to the right
        pad_s = placed["MS"].pads[0]
        self.metal("met1", "st", _box(pad_s.left, pad_s.bottom, right, pad_s.top))
        self.stack("st", right, pad_s.center().y, "right", horizontal=True)

        # Tail nodes in met2
        for net, upper, tail in (("ta", "MNA", "MTA"), ("tb", "MNB", "MTB")):
            source = placed[upper].sources[0]
            drain = placed[tail].drains[0]
            x = min(max(source.center().x, drain.left + ALONG / 2), drain.right - ALONG / 2)
            a = self.via1(net, source.center().x, source.center().y)
            b = self.via1(net, x, drain.center().y, horizontal=True)
            self.met2(net, db.DPoint(a.x, b.y + (a.y - b.y) / 2), b)
            self.metal("met2", net, _box(a.x - WIRE / 2, a.y, a.x + WIRE / 2, b.y + (a.y - b.y) / 2))

        # Tail bias across both tails
        pads = [placed[r].pads[0] for r in ("MTA", "MTB")]
        y_t = placed["MTA"].bbox.center().y
        self.metal("met1", "vbn", _box(left, y_t - WIRE / 2, pads[1].right, y_t + WIRE / 2))
        self.stack("vbn", left, y_t, "left", horizontal=True)

        # Header gate, and the gated rail to each pull-up source
        pad_h = placed["MH"].pads[0]
        self.metal("met1", "enb", _box(left, pad_h.bottom, pad_h.right, pad_h.top))
        self.stack("enb", left, pad_h.center().y, "left", horizontal=True)
        rail = placed["MH"].drains[0]
        b = self.via1("vddr", rail.center().x, rail.center().y, horizontal=True)
        for role in ("MPA", "MPB"):
            for source in placed[role].sources:
                a = self.via1("vddr", source.center().x, source.center().y)
                self.metal("met2", "vddr", _box(a.x - WIRE / 2, a.y, a.x + WIRE / 2, b.y + WIRE / 2))
                self.metal("met2", "vddr", _box(min(a.x, b.x) - WIRE / 2, b.y - WIRE / 2, max(a.x, b.x) + WIRE / 2,
                                                b.y + WIRE / 2))
        self.vddr = b

        # Start-up source to the substrate rail later
        self.ms_source = placed["MS"].sources[0]
        self.inb = inb

    # ------------------------------------------------------------------
    # Rails and pins
    # ------------------------------------------------------------------
    def rails(self):
        placed = self.placed
        band = tech.rule("licon.size") + 2 * tech.rule("tap.licon.enclosure")
        content = self.cell.bbox()
        pitch = grid.PLACEMENT
        left = grid.down(content.left - EDGE_GAP, pitch)
        right = grid.up(content.right + EDGE_GAP, pitch)

        # Well tap rail centred on the top edge, the well from the pull-ups up
        header = placed["MH"]
        diff_top = max(b.top for b in header.drains + header.sources) + STRIP_DIFF
        top = grid.up(max(diff_top + DIFF_SPACE + band / 2, content.top + SPACE), pitch)
        upper = TapRail(self.router, "vdd", "ntap", left, right, top)
        well_bottom = min(placed[r].bbox.bottom for r in ("MPA", "MPB"))
        self.cell.box("nwell", _box(left - WELL, well_bottom, right + WELL, top + band / 2 + WELL))
        source = header.sources[0]
        self.metal("met1", "vdd", _box(source.left, source.top, source.right, upper.rail.bottom))

        # Substrate tap rail centred on the bottom edge
        tails = [placed[r] for r in ("MTA", "MTB")]
        diff_bottom = min(b.bottom for t in tails for b in t.drains + t.sources) - STRIP_DIFF
        bottom = grid.down(min(diff_bottom - DIFF_SPACE - band / 2, content.bottom - SPACE), pitch)
        lower = TapRail(self.router, "vss", "ptap", left, right, bottom)
        for tail in tails:
            for box in tail.sources:
                self.metal("met1", "vss", _box(box.left, lower.rail.top, box.right, box.top))
        source = self.ms_source
        a = self.via1("vss", source.center().x, source.center().y)
        b = self.via1("vss", source.center().x, lower.y, horizontal=True)
        self.metal("met2", "vss", _box(a.x - WIRE / 2, b.y, a.x + WIRE / 2, a.y))
        self.bottom_rail = lower
        self.outline = db.DBox(left, bottom, right, top)

        # Supplies, gated rail and the second input pinned on top and bottom
        x_vdd = grid.nearest(right - 2 * pitch, pitch)
        self.stack("vdd", x_vdd, upper.y, "top", horizontal=True)
        x_vss = grid.nearest(left + 2 * pitch, pitch)
        self.stack("vss", x_vss, lower.y, "bottom", horizontal=True)
        y = grid.nearest(upper.y - band / 2 - 0.3)
        self.metal("met2", "vddr", _box(self.vddr.x - WIRE / 2, self.vddr.y, self.vddr.x + WIRE / 2, y))
        self.router.via2("vddr", self.vddr.x, y)
        self.stacks["vddr"] = (db.DPoint(self.vddr.x, y), "top")
        y = grid.nearest(lower.y + band / 2 + 0.3)
        self.metal("met2", "inb", _box(self.inb.x - WIRE / 2, y, self.inb.x + WIRE / 2, self.inb.y))
        self.router.via2("inb", self.inb.x, y)
        self.stacks["inb"] = (db.DPoint(self.inb.x, y), "bottom")

    # One met3 rectangle from each stack to its pin, on the placement pitch
    def pins(self):
        boundary = self.cell.enclose() if self.stage.ring else self.cell.draw_boundary(self.outline)
        pitch = grid.PLACEMENT
        pad = PAD3 / 2
        for net in PORTS:
            point, side = self.stacks[net]
            if side in ("left", "right"):
                y = grid.nearest(point.y, pitch)
                edge = boundary.left if side == "left" else boundary.right
                inner = edge + RUN if side == "left" else edge - RUN
                end = max(point.x + pad, inner) if side == "left" else min(point.x - pad, inner)
                self.metal("met3", net, _box(edge, min(point.y - pad, y - PIN / 2), end, max(point.y + pad, y + PIN / 2)))
                pin = edge + PIN if side == "left" else edge - PIN
                self.cell.pin(net, "met3", _box(edge, y - PIN / 2, pin, y + PIN / 2))
            else:
                x = grid.nearest(point.x, pitch)
                edge = boundary.top if side == "top" else boundary.bottom
                inner = edge - RUN if side == "top" else edge + RUN
                end = min(point.y - pad, inner) if side == "top" else max(point.y + pad, inner)
                self.metal("met3", net, _box(min(point.x - pad, x - PIN / 2), end, max(point.x + pad, x + PIN / 2), edge))
                pin = edge - PIN if side == "top" else edge + PIN
                self.cell.pin(net, "met3", _box(x - PIN / 2, pin, x + PIN / 2, edge))
