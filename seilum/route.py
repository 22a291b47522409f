# ----------------------------------------------------------------------------
# route.py: channels, tracks, via stacks, spines and tap rails
# ----------------------------------------------------------------------------

from collections import defaultdict

import klayout.db as db

from . import errors, grid, tech
from .cell import Cell


class RouteError(errors.SeilumError):
    pass


def _box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _centred(x, y, width, height):
    return _box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# Via pads (um)
VIA1 = tech.rule("via1.size")
VIA1_MET1 = (VIA1 + 2 * tech.rule("met1.via1.enclosure") + 0.01, VIA1 + 2 * tech.rule("met1.via1.end"))
VIA1_MET2 = (VIA1 + 2 * tech.rule("met2.via1.end"), VIA1 + 2 * tech.rule("met2.via1.enclosure"))
VIA2 = tech.rule("via2.size")
VIA2_MET2 = (VIA2 + 2 * tech.rule("met2.via2.end"), VIA2 + 2 * tech.rule("met2.via2.enclosure"))
VIA2_MET3 = (VIA2 + 2 * tech.rule("met3.via2.enclosure"), VIA2 + 2 * tech.rule("met3.via2.enclosure"))
TRACK_WIDTH = 0.26
SPINE_WIDTH = 0.34
PIN_DEPTH = 0.34

# The outer track centre sits half the 0.32 um via1 met1 pad plus met1 spacing inside the channel
# edge, so that a terminal of another net ending at the edge clears the pad.
TRACK_CLEARANCE = 0.30


class Router:
    def __init__(self, cell):
        self.cell = cell
        self.shapes = defaultdict(lambda: defaultdict(list))
        self.conductors = defaultdict(list)

    def metal(self, layer, net, box):
        box = db.DBox(grid.snap(round(box.left, 6)), grid.snap(round(box.bottom, 6)),
                      grid.snap(round(box.right, 6)), grid.snap(round(box.top, 6)))
        self.cell.box(layer, box)
        self.shapes[layer][net].append(box)
        return box

    def via1(self, net, x, y):
        self.cell.box("via1", _centred(x, y, VIA1, VIA1))
        self.metal("met1", net, _centred(x, y, *VIA1_MET1))
        self.metal("met2", net, _centred(x, y, *VIA1_MET2))

    def via2(self, net, x, y):
        self.cell.box("via2", _centred(x, y, VIA2, VIA2))
        self.metal("met2", net, _centred(x, y, *VIA2_MET2))
        self.metal("met3", net, _centred(x, y, *VIA2_MET3))

    def via3(self, net, x, y):
        size = tech.rule("via3.size")
        self.cell.box("via3", _centred(x, y, size, size))
        self.metal("met3", net, _centred(x, y, size + 2 * tech.rule("met3.via3.end"), size + 2 * tech.rule("met3.via3.enclosure")))
        self.metal("met4", net, _centred(x, y, size + 2 * tech.rule("met4.via3.enclosure"), size + 2 * tech.rule("met4.via3.enclosure")))

    def track(self, net, y, x0, x1):
        box = self.metal("met2", net, _box(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2))
        self.conductors[net].append(box)
        return box

    # met3 spines right of x0
    def spines(self, x0, order=(), ports=()):
        x = grid.up(x0, grid.PLACEMENT)
        made = {}
        for net in list(order) + sorted((set(self.conductors) | set(ports)) - set(order)):
            tracks = self.conductors[net]
            if not tracks:
                if net in ports:
                    raise RouteError(f"port {net} has no track to carry its pin")
                continue
            if len(tracks) < 2 and net not in ports:
                continue
            x += grid.SPINE / 2
            for track in tracks:
                y = track.center().y
                self.metal("met2", net, _box(track.right, track.bottom, x + VIA2_MET2[0] / 2, track.top))
                self.via2(net, x, y)
            ys = [t.center().y for t in tracks]
            made[net] = self.metal("met3", net, _box(x - SPINE_WIDTH / 2, min(ys) - VIA2_MET3[1] / 2,
                                                     x + SPINE_WIDTH / 2, max(ys) + VIA2_MET3[1] / 2))
            x += grid.SPINE / 2
        return made

    # Spines, ring, boundary and pins
    def finish(self, ring, x0, ports, order=(), edges=("bottom", "top"), straps=False):
        if not edges or set(edges) - {"bottom", "top"}:
            raise RouteError(f"pin edges {edges} must be bottom, top or both")
        spines = self.spines(x0, order, ports)
        outline = None
        if isinstance(ring, EdgeRails):
            outline = ring.close()
        elif ring is not None:
            ring.close()
        boundary = self.cell.enclose(outline)
        for port in ports:
            spine = spines[port]
            low = boundary.bottom if "bottom" in edges else spine.bottom
            high = boundary.top if "top" in edges else spine.top
            spine = self.edge_pins(port, spine.left, spine.right, low, high, edges)
            if straps:
                self.strap(port, spine)
        self.check()

    # met3 run with edge pins
    def edge_pins(self, net, left, right, low, high, edges=("bottom", "top")):
        boundary = self.cell.boundary
        run = self.metal("met3", net, _box(left, low, right, high))
        for edge in edges:
            y0, y1 = (boundary.top - PIN_DEPTH, boundary.top) if edge == "top" else (boundary.bottom, boundary.bottom + PIN_DEPTH)
            self.cell.pin(net, "met3", _box(left, y0, right, y1))
        return run

    # A port's spine gets met2 under it, joined by a row of vias, wherever no other net's met2 comes
    # near. One via2 and the spine otherwise add about 5 ohm to a port, which a short resistor reads.
    def strap(self, net, spine):
        x = spine.center().x
        half = VIA2 / 2 + tech.rule("met2.via2.enclosure")
        space = tech.rule("met2.space")
        blocked = []
        for other, boxes in self.shapes["met2"].items():
            if other == net:
                continue
            for box in boxes:
                if box.right > x - half - space and box.left < x + half + space:
                    blocked.append((box.bottom - space, box.top + space))
        low, free = spine.bottom, []
        for bottom, top in sorted(blocked) + [(spine.top, spine.top)]:
            if bottom > low:
                free.append((low, min(bottom, spine.top)))
            low = max(low, top)
        end = tech.rule("met2.via2.end")
        pitch = VIA2 + tech.rule("via2.space")
        for bottom, top in free:
            bottom, top = grid.up(bottom, grid.MANUFACTURING), grid.down(top, grid.MANUFACTURING)
            count = int((top - bottom - 2 * end - VIA2) // pitch) + 1 if top - bottom >= 2 * end + VIA2 else 0
            if count < 2:
                continue
            self.metal("met2", net, _box(x - half, bottom, x + half, top))
            first = grid.nearest((bottom + top) / 2 - (count - 1) * pitch / 2)
            taken = [t.center().y for t in self.conductors[net]]
            for k in range(count):
                y = grid.snap(first + k * pitch)
                if all(abs(y - other) >= pitch - 1e-6 for other in taken):
                    self.cell.box("via2", _centred(x, y, VIA2, VIA2))

    # Spacing between nets
    def check(self):
        for layer, space in (("met1", tech.rule("met1.space")), ("met2", tech.rule("met2.space")),
                             ("met3", tech.rule("met3.space")), ("met4", tech.rule("met4.space"))):
            nets = sorted(self.shapes[layer])
            regions = {}
            for net in nets:
                region = db.Region()
                for box in self.shapes[layer][net]:
                    region.insert(box.to_itype(grid.DBU))
                regions[net] = region.merged()
            grow = int(round(space / grid.DBU)) - 1
            for i, first in enumerate(nets):
                wide = regions[first].sized(grow)
                for second in nets[i + 1:]:
                    touching = wide.interacting(regions[second])
                    if not touching.is_empty():
                        where = touching.bbox().to_dtype(grid.DBU)
                        raise RouteError(f"{layer}: nets {first} and {second} closer than {space:g} um near {where}")


# Track rows from the top
def _rows(kind, nets, top, clearance, pitch):
    if len(set(nets)) != len(nets):
        raise RouteError(f"{kind} nets repeat: {nets}")
    top = grid.snap(top)
    ys = {net: grid.snap(top - clearance - i * pitch) for i, net in enumerate(nets)}
    return top, ys, grid.snap(top - 2 * clearance - (len(nets) - 1) * pitch)


class Channel:
    def __init__(self, router, nets, top):
        self.router = router
        self.nets = list(nets)
        self.top, self.ys, self.bottom = _rows("channel", self.nets, top, TRACK_CLEARANCE, grid.TRACK)
        self.terminals = []

    def attach(self, net, terminal):
        if net not in self.ys:
            raise RouteError(f"net {net} has no track in channel {self.nets}")
        if terminal.bottom >= self.top - 1e-9:
            side = "above"
        elif terminal.top <= self.bottom + 1e-9:
            side = "below"
        else:
            raise RouteError(f"terminal {terminal} of {net} lies inside its channel ({self.bottom:g} to {self.top:g})")
        self.terminals.append((net, terminal, side))

    def draw(self):
        spans = defaultdict(list)
        for net, terminal, side in self.terminals:
            y = self.ys[net]
            x = grid.nearest(terminal.center().x)
            if side == "above":
                self.router.metal("met1", net, _box(terminal.left, terminal.top, terminal.right, y))
            else:
                self.router.metal("met1", net, _box(terminal.left, terminal.bottom, terminal.right, y))
            self.router.via1(net, x, y)
            spans[net].append(x)
        for net, xs in spans.items():
            self.router.track(net, self.ys[net], min(xs) - VIA1_MET2[0] / 2, max(xs) + VIA1_MET2[0] / 2)


class GuardRing:
    PITCH = 0.36
    GAP = 0.34

    def __init__(self, router, net, kind, inner=None, strap="bottom", bare=(), gap=GAP, pitch=PITCH):
        if kind not in ("ptap", "ntap"):
            raise RouteError(f"guard ring kind {kind} is neither ptap nor ntap")
        if strap not in ("bottom", "top"):
            raise RouteError(f"guard ring strap side {strap} is neither bottom nor top")
        if strap in bare or set(bare) - {"bottom", "top", "left", "right"}:
            raise RouteError(f"guard ring bare sides {bare} must be sides other than the strap side {strap}")
        self.router, self.net, self.kind, self.strap, self.bare = router, net, kind, strap, tuple(bare)
        self.pitch = pitch
        self.size = tech.rule("licon.size")
        self.end = tech.rule("tap.licon.enclosure")
        self.width = self.size + 2 * self.end
        inner = router.cell.bbox() if inner is None else inner
        if inner.empty():
            raise RouteError(f"guard ring on {net} has nothing to enclose")
        self.opening = db.DBox(grid.nearest(inner.left - gap), grid.nearest(inner.bottom - gap),
                               grid.up(inner.right + gap, grid.MANUFACTURING),
                               grid.up(inner.top + gap, grid.MANUFACTURING))
        self.well = None
        self.outer = None

        # Strap side with track
        y = self._centre(strap)
        xs = self._contacts(self.opening.left, self.opening.right)
        for x in xs:
            router.cell.box("mcon", _centred(x, y, self.size, self.size))
        met1_end = tech.rule("met1.mcon.end")
        self.met1_half = max(self.size / 2 + met1_end, VIA1 / 2 + tech.rule("met1.via1.end"))
        router.metal("met1", net, _box(xs[0] - self.size / 2 - met1_end, y - self.met1_half,
                                       xs[-1] + self.size / 2 + met1_end, y + self.met1_half))
        vias = xs[::2]
        for x in vias:
            router.cell.box("via1", _centred(x, y, VIA1, VIA1))
        self.track = router.track(net, y, vias[0] - VIA1_MET2[0] / 2, vias[-1] + VIA1_MET2[0] / 2)

    def _centre(self, side):
        if side == "bottom":
            return grid.nearest(self.opening.bottom - self.width / 2)
        if side == "top":
            return grid.nearest(self.opening.top + self.width / 2)
        if side == "left":
            return grid.nearest(self.opening.left - self.width / 2)
        return grid.nearest(self.opening.right + self.width / 2)

    def _contacts(self, low, high):
        margin = tech.rule("li.licon.end") + self.size / 2
        count = int((high - low - 2 * margin) // self.pitch) + 1
        first = grid.nearest((low + high) / 2 - (count - 1) * self.pitch / 2)
        return [grid.snap(first + i * self.pitch) for i in range(count)]

    @classmethod
    def reach(cls, kind):
        well = tech.rule("nwell.ntap.enclosure") if kind == "ntap" else 0.0
        return grid.up(cls.GAP + tech.rule("licon.size") + 2 * tech.rule("tap.licon.enclosure") + well)

    def close(self, widen=True):
        cell = self.router.cell
        if widen:
            right = grid.up(cell.bbox().right + self.GAP, grid.MANUFACTURING)
            self.opening.right = max(self.opening.right, right)
        opening, width = self.opening, self.width
        outer = opening.enlarged(width, width)
        self.outer = outer

        # Four sides, full length
        sides = {"bottom": _box(outer.left, outer.bottom, outer.right, opening.bottom),
                 "top": _box(outer.left, opening.top, outer.right, outer.top),
                 "left": _box(outer.left, outer.bottom, opening.left, outer.top),
                 "right": _box(opening.right, outer.bottom, outer.right, outer.top)}
        implant = "psdm" if self.kind == "ptap" else "nsdm"
        grow = tech.rule("implant.diff.enclosure")
        for side, band in sides.items():
            cell.box("tap", band)
            cell.box(implant, band.enlarged(grow, grow))
            centre = self._centre(side)
            if side in ("bottom", "top"):
                along = lambda low, high, half: _box(low, centre - half, high, centre + half)
                points = [(x, centre) for x in self._contacts(opening.left, opening.right)]
                low, high = outer.left + self.end, outer.right - self.end
            else:
                along = lambda low, high, half: _box(centre - half, low, centre + half, high)
                points = [(centre, y) for y in self._contacts(opening.bottom, opening.top)]
                low, high = outer.bottom + self.end, outer.top - self.end
            cell.box("li", along(low, high, self.size / 2))
            for x, y in points:
                cell.box("licon", _centred(x, y, self.size, self.size))
            if side in self.bare:
                continue
            if side != self.strap:
                for x, y in points:
                    cell.box("mcon", _centred(x, y, self.size, self.size))
            self.router.metal("met1", self.net, along(low, high, self.met1_half))
        if self.kind == "ntap":
            enclosure = tech.rule("nwell.ntap.enclosure")
            self.well = cell.box("nwell", outer.enlarged(enclosure, enclosure))
        return outer


# Tap bar along a cell edge, for a cell without its own ring
class TapRail:
    PITCH = 1.44

    def __init__(self, router, net, kind, left, right, y):
        if kind not in ("ptap", "ntap"):
            raise RouteError(f"tap rail kind {kind} is neither ptap nor ntap")
        self.router, self.net, self.kind = router, net, kind
        size = tech.rule("licon.size")
        end = tech.rule("tap.licon.enclosure")
        self.width = size + 2 * end
        self.y = grid.nearest(y)
        self.band = _box(left, self.y - self.width / 2, right, self.y + self.width / 2)
        if self.band.width() < self.width:
            raise RouteError(f"tap rail on {net} from {left:g} to {right:g} um is shorter than its width")
        cell = router.cell

        # Tap, implant and contacts
        implant = "psdm" if kind == "ptap" else "nsdm"
        grow = tech.rule("implant.diff.enclosure")
        cell.box("tap", self.band)
        cell.box(implant, self.band.enlarged(grow, grow))
        # The li bar stops short of the band's ends by the tap enclosure, so the end contacts keep that
        # and the li end clear of them.
        margin = end + tech.rule("li.licon.end") + size / 2
        count = int((self.band.width() - 2 * margin) // self.PITCH) + 1
        first = grid.nearest(self.band.center().x - (count - 1) * self.PITCH / 2)
        self.xs = [grid.snap(first + i * self.PITCH) for i in range(count)]
        cell.box("li", _box(self.band.left + end, self.y - size / 2, self.band.right - end, self.y + size / 2))
        for x in self.xs:
            cell.box("licon", _centred(x, self.y, size, size))
            cell.box("mcon", _centred(x, self.y, size, size))

        # met1 rail
        half = max(size / 2 + tech.rule("met1.mcon.end"), VIA1 / 2 + tech.rule("met1.via1.end"))
        self.rail = router.metal("met1", net, _box(self.band.left + end, self.y - half, self.band.right - end, self.y + half))
        self.well = None
        if kind == "ntap":
            enclosure = tech.rule("nwell.ntap.enclosure")
            self.well = cell.box("nwell", self.band.enlarged(enclosure, enclosure))

    # Outer edge of the implant or well
    def reach(self):
        grow = tech.rule("nwell.ntap.enclosure") if self.kind == "ntap" else tech.rule("implant.diff.enclosure")
        return self.width / 2 + grow


# Body rails on the top and bottom edges, for a cell without its own ring. Each rail is centred on the
# boundary, so that a cell abutting above or below shares it.
class EdgeRails:
    VIA_PITCH = 2 * GuardRing.PITCH

    def __init__(self, router, net, kind, inner=None, gap=GuardRing.GAP):
        if kind not in ("ptap", "ntap"):
            raise RouteError(f"edge rail kind {kind} is neither ptap nor ntap")
        self.router, self.net, self.kind = router, net, kind
        inner = router.cell.bbox() if inner is None else inner
        if inner.empty():
            raise RouteError(f"edge rails on {net} have nothing between them")
        half = (tech.rule("licon.size") + 2 * tech.rule("tap.licon.enclosure")) / 2
        self.top = grid.up(inner.top + gap + half, grid.PLACEMENT)
        self.bottom = grid.down(inner.bottom - gap - half, grid.PLACEMENT)
        self.rails = []

        # Strap track on the top rail, joined to its met1 by via1
        xs = [grid.snap(grid.up(inner.left, grid.MANUFACTURING) + GuardRing.PITCH + i * self.VIA_PITCH)
              for i in range(int((inner.width() - 2 * GuardRing.PITCH) // self.VIA_PITCH) + 1)]
        for x in xs:
            router.cell.box("via1", _centred(x, self.top, VIA1, VIA1))
        self.track = router.track(net, self.top, xs[0] - VIA1_MET2[0] / 2, xs[-1] + VIA1_MET2[0] / 2)

    # Rails across the whole cell, and the boundary between their centres
    def close(self):
        box = self.router.cell.bbox()
        left, right = grid.down(box.left, grid.PLACEMENT), grid.up(box.right, grid.PLACEMENT)
        self.rails = [TapRail(self.router, self.net, self.kind, left, right, y) for y in (self.bottom, self.top)]
        if self.kind == "ntap":
            grow = self.rails[0].reach()
            self.router.cell.box("nwell", db.DBox(left - tech.rule("nwell.ntap.enclosure"), self.bottom - grow,
                                                  right + tech.rule("nwell.ntap.enclosure"), self.top + grow))
        return db.DBox(left, self.bottom, right, self.top)


def connect(placed, gate_channel, strip_channel, g, d, s):
    for pad in placed.pads:
        gate_channel.attach(g, pad)
    for box in placed.drains:
        strip_channel.attach(d, box)
    for box in placed.sources:
        strip_channel.attach(s, box)


# ----------------------------------------------------------------------------
# Block wiring
# ----------------------------------------------------------------------------

BUS_PITCH = 0.68
BUS_WIDTH = 0.34
BUS_CLEARANCE = 0.68
DROP_WIDTH = 0.34
JOG_WIDTH = 0.26

# Minimum-area length, 0.34 um wide
MIN_LENGTH = 0.72


class Bus:
    def __init__(self, router, nets, top):
        self.router = router
        self.nets = list(nets)
        self.top, self.ys, self.bottom = _rows("bus", self.nets, top, BUS_CLEARANCE, BUS_PITCH)
        self.xs = defaultdict(list)
        self.tracks = {}

    @classmethod
    def above(cls, router, nets, bottom):
        return cls(router, nets, grid.snap(bottom + 2 * BUS_CLEARANCE + (len(nets) - 1) * BUS_PITCH))

    # Block wiring must stay off our own instances, since their inside may hold any metal.
    def _clear(self, layer, net, box):
        for instance in self.router.cell.instances:
            if not isinstance(instance.cell, Cell):
                continue
            overlap = box & instance.boundary
            if not overlap.empty() and overlap.width() > 1e-6 and overlap.height() > 1e-6:
                raise RouteError(f"{layer} of {net} at {box} crosses instance {instance.name}")

    def _track_y(self, net):
        if net not in self.ys:
            raise RouteError(f"net {net} has no track in bus {self.nets}")
        return self.ys[net]

    # met3 drop to a track
    def drop(self, net, x, y):
        track = self._track_y(net)
        length = max(abs(y - track), MIN_LENGTH)
        if abs(y - track) < 1e-6:
            low = track - length / 2
        else:
            low = y - length if y > track else y
        box = _box(x - DROP_WIDTH / 2, low, x + DROP_WIDTH / 2, low + length)
        if abs(y - track) > 1e-6:
            self._clear("met3", net, box)
        self.router.metal("met3", net, box)
        self.router.via3(net, x, track)
        self.xs[net].append(x)

    # Cell pin facing the bus
    def attach(self, net, pin):
        if pin.side == "bottom" and pin.box.bottom >= self.top - 1e-6:
            y = pin.box.bottom
        elif pin.side == "top" and pin.box.top <= self.bottom + 1e-6:
            y = pin.box.top
        else:
            raise RouteError(f"pin {pin.net} on side {pin.side} at {pin.box} does not face the bus ({self.bottom:g} to {self.top:g})")
        self.drop(net, pin.box.center().x, y)

    def draw(self):
        for net, xs in self.xs.items():
            y = self.ys[net]
            left, right = min(xs) - BUS_WIDTH / 2, max(xs) + BUS_WIDTH / 2
            if right - left < MIN_LENGTH:
                left = grid.nearest((left + right - MIN_LENGTH) / 2)
                right = left + MIN_LENGTH
            box = _box(left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
            self._clear("met4", net, box)
            self.tracks[net] = self.router.metal("met4", net, box)

    def label(self, net):
        if net not in self.tracks:
            raise RouteError(f"net {net} has no track drawn in bus {self.nets}")
        track = self.tracks[net]
        self.router.cell.probe(net, "met4", _box(track.left, track.bottom, track.left + BUS_WIDTH, track.top))


# met3 riser across buses
def riser(net, x, buses, low=None, high=None):
    ys = [bus._track_y(net) for bus in buses]
    for bus in buses:
        bus.drop(net, x, bus.ys[net])
    box = _box(x - DROP_WIDTH / 2, min(ys) if low is None else low, x + DROP_WIDTH / 2, max(ys) if high is None else high)
    buses[0]._clear("met3", net, box)
    return buses[0].router.metal("met3", net, box)


# Kit pin lifted to met3
def lift(router, net, instance, pin, x=None):
    rects = [box for layer, box in instance.pins_of(pin)]
    box = max(rects, key=lambda b: (min(b.width(), b.height()), b.area()))
    centre = db.DPoint(grid.nearest(box.center().x), grid.nearest(box.center().y))
    layer = instance.layer_of(pin)
    size = tech.rule("mcon.size")

    # Pad clear of cell met1
    pad = _centred(centre.x, centre.y, *VIA1_MET1)
    space = tech.rule("met1.space")
    for other in instance.pins:
        if other.layer == "met1" and other.net != pin and not (other.box & pad.enlarged(space - 1e-6, space - 1e-6)).empty():
            raise RouteError(f"{instance.name}: {pin} lifted at {centre} comes within {space:g} um of its {other.net or 'obstruction'} met1")
    if layer == "li":
        router.cell.box("mcon", _centred(centre.x, centre.y, size, size))
    router.via1(net, centre.x, centre.y)
    x = centre.x if x is None else grid.nearest(x)
    if abs(x - centre.x) > 1e-6:
        router.metal("met2", net, _box(min(x, centre.x), centre.y - JOG_WIDTH / 2, max(x, centre.x), centre.y + JOG_WIDTH / 2))
    router.via2(net, x, centre.y)
    return db.DPoint(x, centre.y)
