# ----------------------------------------------------------------------------
# ffvco.py: feedforward four-stage ring VCO with its V-to-I and bias
# ----------------------------------------------------------------------------

from typing import NamedTuple

import klayout.db as db

from .. import grid, kitcells
from ..cell import Cell, current
from ..primitives import from_name
from ..route import DROP_WIDTH, Bus, GuardRing, RouteError, Router, _box, lift, riser

PORTS = ("vin", "en", "ck", "vdd", "vss")
PROBES = ("n1", "n2", "n3", "n4", "vbn")

STAGE = "stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g1"
MIRROR = "mirror_pfet_w4_l1_f1_r1_dabbad_g1"
DIODE = "mirror_nfet_w1_l2_f1_r1_dabbaabbad_g1"
PAIR = "ccpair_nfet_w5_l1_f1_r1_dabbad_g1"
RESISTOR = "resbias_w0p69_l18_s4_e2_g1"
INVERTER = "sky130_fd_sc_hd__inv_1"
DELAY = "sky130_fd_sc_hd__clkdlybuf4s25_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# Stage i takes its DP input from n(i-1) and its FF input from n(i-2). XS3 is released last after
# power-down (st3), so that n1 falls first.
RING = [(f"XS{i}", {"ina": f"n{(i - 2) % 4 + 1}", "inb": f"n{(i - 3) % 4 + 1}", "out": f"n{i}",
                    "st": "st3" if i == 3 else "enb", "enb": "enb", "vbn": "vbn", "vdd": "vdd", "vss": "vss"})
        for i in range(1, 5)]
BIAS = [("XP", MIRROR, {"in": "iin", "out": "vbn", "clamp": "en", "s": "vdd", "b": "vdd"}),
        ("XV", PAIR, {"da": "iin", "ga": "vin", "sa": "vs", "db": "vss", "gb": "vss", "sb": "vss", "b": "vss"}),
        ("XR", RESISTOR, {"p": "vs", "n": "vss", "en": "en", "b": "vss"}),
        ("XN", DIODE, {"in": "vbn", "out": "vbn", "clamp": "enb", "s": "vss", "b": "vss"})]
ROW = [("TAP0", TAP, {}), ("XEN", INVERTER, {"A": "en", "Y": "enb"}), ("XD", DELAY, {"A": "enb", "X": "st3"}),
       ("XB1", INVERTER, {"A": "n1", "Y": "ck"}), ("XB2", INVERTER, {"A": "n2"}), ("XB3", INVERTER, {"A": "n3"}),
       ("XB4", INVERTER, {"A": "n4"}), ("TAP1", TAP, {})]

# Bus nets, top track first
RING_SIGNALS = ["n1", "n2", "n3", "n4", "enb", "st3", "en", "ck", "vbn", "vdd", "vss"]
SUPPLIES = ["vdd", "vss"]
BIAS_BUS = ["vbn", "vdd", "vss", "en", "enb", "iin", "vs", "vin"]
SIGNALS = ("ina", "inb", "out", "st", "enb", "vbn", "vss")

CELL_GAP = 0.68
LANE = 0.68
ROW_GAP = 1.36
SECTION_GAP = 2.72


# Ring row origins, pin span
class RowSpan(NamedTuple):
    first_origin: float
    second_origin: float
    pins_left: float
    pins_right: float


class Ffvco:
    name = "ffvco"

    def parts(self):
        return [from_name(name) for name in (STAGE, MIRROR, PAIR, RESISTOR, DIODE)]

    def requests(self):
        return [r for part in self.parts() for r in part.requests()]

    def build(self, devices):
        library = current()
        built = {part.name: library.get(part, devices) for part in self.parts()}
        cell = Cell(self.name)
        router = Router(cell)
        pitch = grid.PLACEMENT

        # Bias row and its bus
        x = 0.0
        bias = {}
        for name, point, _ in BIAS:
            child = built[point]
            bias[name] = cell.instance(name, child, grid.up(x - child.boundary.left, pitch), -child.boundary.bottom)
            x = bias[name].boundary.right + CELL_GAP
        lower = Bus.above(router, BIAS_BUS, max(i.boundary.top for i in bias.values()))

        # Ring rows facing the signal bus, the lower row upside down. Side pins reach the bus in met3
        # lanes beside their stage, so stages in a row stand apart by their lanes, and the lower row is
        # shifted right until no lane or pin of one row lies over one of the other.
        stage = built[STAGE]
        sides = {side: sorted((p for p in stage.pins if p.side == side and p.net in SIGNALS),
                              key=lambda p: -p.box.center().y) for side in ("left", "right")}
        lanes = max(len(pins) for pins in sides.values())
        gap = grid.up(CELL_GAP + 2 * lanes * LANE, pitch)
        offsets = [p.box.center().x for p in stage.pins if p.side == "bottom" and p.net in SIGNALS]
        offsets += [stage.boundary.left - (k + 1) * LANE for k in range(len(sides["left"]))]
        offsets += [stage.boundary.right + (k + 1) * LANE for k in range(len(sides["right"]))]

        def row_span(left):
            first = grid.up(left - stage.boundary.left + lanes * LANE, pitch)
            second = grid.up(first + stage.boundary.right + gap + stage.boundary.right, pitch)
            xs = [first + x for x in offsets] + [second - x for x in offsets]
            return RowSpan(first, second, min(xs), max(xs))

        top_span = row_span(0.0)
        left = 0.0
        while row_span(left).pins_left < top_span.pins_right + 2 * pitch:
            left = round(left + pitch, 6)
        low_span = row_span(left)

        def row(names, span, y, mirror=False):
            placed = (cell.instance(names[0], stage, span.first_origin, y, mirror=mirror),
                      cell.instance(names[1], stage, span.second_origin, y, mirror=mirror, flip=True))
            return dict(zip(names, placed))

        below = Bus.above(router, SUPPLIES, lower.top + ROW_GAP)
        ring = row(("XS3", "XS4"), low_span, below.top + stage.boundary.top, mirror=True)
        upper = Bus.above(router, RING_SIGNALS, max(i.boundary.top for i in ring.values()))
        ring.update(row(("XS1", "XS2"), top_span, upper.top - stage.boundary.bottom))
        above = Bus.above(router, SUPPLIES, max(ring[n].boundary.top for n in ("XS1", "XS2")))

        # Standard cells in signal bus
        macros = [kitcells.macro(m) for _, m, _ in ROW]
        width = sum(m.width for m in macros)
        first_pin = min(p.box.center().x for n in ("XS1", "XS2") for p in ring[n].pins)
        row_x = grid.down(first_pin - SECTION_GAP - width, pitch)
        row_y = grid.nearest((upper.top + upper.bottom) / 2 - macros[0].height / 2)
        std = {}
        for (name, _, _), macro in zip(ROW, macros):
            std[name] = cell.kit(name, macro, row_x, row_y)
            row_x = round(row_x + macro.width, 6)

        # Instance pins to buses, side pins through their lanes
        for name, nets in RING:
            instance = ring[name]
            facing, outer, bus = ("bottom", "top", above) if name in ("XS1", "XS2") else ("top", "bottom", below)
            for port in SIGNALS:
                pin = instance.pin(port)
                if pin.side == facing:
                    upper.attach(nets[port], pin)
            bus.attach(nets["vdd"], instance.pin("vdd", outer))
            for side in ("left", "right"):
                pins = sorted((p for p in instance.pins if p.side == side and p.net in SIGNALS),
                              key=lambda p: abs(p.box.center().y - (upper.top + upper.bottom) / 2))
                for k, pin in enumerate(pins):
                    step = (k + 1) * LANE
                    x = grid.nearest(instance.boundary.left - step if side == "left" else instance.boundary.right + step)
                    y = pin.box.center().y
                    edge = pin.box.left if side == "left" else pin.box.right
                    router.metal("met3", nets[pin.net], _box(edge, pin.box.bottom, x, pin.box.top))
                    router.metal("met3", nets[pin.net], _box(x - DROP_WIDTH / 2, pin.box.bottom, x + DROP_WIDTH / 2,
                                                              pin.box.top))
                    upper.drop(nets[pin.net], x, y)
        for name, _, nets in BIAS:
            for port, net in nets.items():
                lower.attach(net, bias[name].pin(port, "top"))

        # Standard cell pins to bus
        points = [(std["TAP0"], "VPWR", "vdd"), (std["TAP1"], "VGND", "vss")]
        for name, _, nets in ROW:
            points += [(std[name], pin, net) for pin, net in nets.items()]
        last = None
        for instance, pin, net in sorted(points, key=lambda p: _access(p[0], p[1]).x):
            slot = grid.nearest(_access(instance, pin).x, pitch)
            if last is not None and slot < last + 2 * pitch:
                slot = round(last + 2 * pitch, 6)
            last = slot
            point = lift(router, net, instance, pin, slot)
            upper.drop(net, point.x, point.y)

        # Risers joining the buses
        right = max(i.boundary.right for i in list(ring.values()) + list(bias.values()) + list(std.values()))
        x = grid.up(right + SECTION_GAP, pitch)
        ports = {}
        for net, buses in (("vbn", [upper, lower]), ("enb", [upper, lower]), ("vin", [lower]), ("en", [upper, lower]),
                           ("ck", [upper]), ("vdd", [above, upper, below, lower]), ("vss", [above, upper, below, lower])):
            riser(net, x, buses)
            if net in PORTS:
                ports[net] = x
            x = round(x + 2 * pitch, 6)

        # Substrate ring and tie
        analog = list(ring.values()) + list(bias.values()) + list(std.values())
        inner = db.DBox(min(i.boundary.left for i in analog), min(i.boundary.bottom for i in analog),
                        max(i.boundary.right for i in analog), max(i.boundary.top for i in analog)).enlarged(ROW_GAP, ROW_GAP)
        guard = GuardRing(router, "vss", "ptap", inner, strap="bottom")
        outer = guard.close(widen=False)
        x_tie = grid.nearest((outer.left + guard.opening.left) / 2)
        y_tie = below.ys["vss"]
        router.via1("vss", x_tie, y_tie)
        router.via2("vss", x_tie, y_tie)
        below.drop("vss", x_tie, y_tie)

        for bus in (above, upper, below, lower):
            bus.draw()

        # Probe labels and port pins
        for net in PROBES:
            found = [b for b in (upper, below, lower) if net in b.tracks]
            if not found:
                raise RouteError(f"cell {self.name}: probe {net} has no track")
            found[0].label(net)
        boundary = cell.enclose()
        for net, x in ports.items():
            router.edge_pins(net, x - DROP_WIDTH / 2, x + DROP_WIDTH / 2, boundary.bottom, boundary.top)
        router.check()
        return cell


def _access(instance, pin):
    boxes = [b for _, b in instance.pins_of(pin)]
    if pin in ("VPWR", "VGND"):
        return boxes[0].center()
    return max(boxes, key=lambda b: (min(b.width(), b.height()), b.area())).center()
