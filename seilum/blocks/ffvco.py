# ----------------------------------------------------------------------------
# ffvco.py: feedforward four-stage ring VCO with its V-to-I and bias
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import grid, kitcells
from ..cell import Cell, current
from ..primitives import from_name
from ..route import GuardRing, RouteError, Router, lift

PORTS = ("vin", "en", "ck", "vdd", "vss")
PROBES = ("n1", "n2", "n3", "n4", "vbn")

STAGE = "stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g0"
MIRROR = "mirror_pfet_w4_l1_f1_r1_dabd_dbad_g0"
DIODE = "mirror_nfet_w1_l2_f1_r1_dad_dbd_dbd_dad_g0"
PAIR = "ccpair_nfet_w5_l1_f1_r1_dabd_dbad_g0"
RESISTOR = "resbias_w0p69_l23_s4_e2_g0"
INVERTER = "sky130_fd_sc_hd__inv_1"
DELAY = "sky130_fd_sc_hd__clkdlybuf4s25_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# Stage i takes its DP input from n(i-1) and its FF input from n(i-2). XS3 is released last after
# power-down (st3), so that n1 falls first.
RING = {f"XS{i}": {"ina": f"n{(i - 2) % 4 + 1}", "inb": f"n{(i - 3) % 4 + 1}", "out": f"n{i}",
                   "st": "st3" if i == 3 else "enb", "enb": "enb", "vbn": "vbn"}
        for i in range(1, 5)}

# Bias cells from the top, with the net of each pin. The pair's partner is held off, its gate on its
# source, with its drain and source on those of the input device, which keeps its wiring off vss.
BIAS = [("XV", PAIR, {"b": "vss", "da": "iin", "ga": "vin", "sa": "vs", "db": "iin", "gb": "vs", "sb": "vs"}),
        ("XR", RESISTOR, {"b": "vss", "p": "vs", "n": "vss", "en": "en"}),
        ("XP", MIRROR, {"in": "iin", "out": "vbn", "clamp": "en", "s": "vdd"}),
        ("XN", DIODE, {"b": "vss", "in": "vbn", "out": "vbn", "clamp": "enb", "s": "vss"})]

# ----------------------------------------------------------------------------
# Column plan (um from the left boundary)
# ----------------------------------------------------------------------------
PITCH = grid.PLACEMENT
WIDTH = 55 * PITCH
RING_LEFT = 0.68
RING_RIGHT = 18.02
STAGE_LEFT = 1.70
JUNCTION = 1.02
RAIL_WIDTH = 0.60
VSS_RAIL = 2 * PITCH
VDD_RAIL = WIDTH - 2 * PITCH
VDD_STACK = 18.19
VSS_STACK = 0.51

# met3 columns over the ring rows, each clear of the stage pins that it passes
OUTER = 0.51
CK = 19 * PITCH
N3_UP = 10 * PITCH
N4_UP = 21 * PITCH
VBN = 34 * PITCH
ENB = 36 * PITCH
EN_DROP = 11.50

# Bias trunks in met4
TRUNKS = {"en": 12 * PITCH, "iin": 18 * PITCH, "vs": 21 * PITCH, "enb": 29 * PITCH, "vbn": VBN}

CHANNEL = 12 * PITCH
STD_GAP = 3 * PITCH
SECTION_GAP = 4 * PITCH
LEVEL = 2 * PITCH
LINE = 0.34

# Each ring contact adds resistors to vss in the extracted netlist, so section rings are contacted
# sparsely.
RING_CONTACTS = 5.76


def _box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Ffvco:
    name = "ffvco"

    def parts(self):
        return [from_name(name) for name in (STAGE, MIRROR, PAIR, RESISTOR, DIODE)]

    def requests(self):
        return [r for part in self.parts() for r in part.requests()]

    def build(self, devices):
        library = current()
        built = {part.name: library.get(part, devices) for part in self.parts()}
        return _Drawing(self.name, built).draw()


class _Drawing:
    def __init__(self, name, built):
        self.built = built
        self.cell = Cell(name)
        self.router = Router(self.cell)
        self.stage = built[STAGE]
        self.vdd_rails = []
        self.vss_rails = []

    # ------------------------------------------------------------------
    # Wiring helpers
    # ------------------------------------------------------------------
    # met4 runs end square, half their width past each end, so that their corners and pads merge
    def column(self, net, x, y0, y1, layer="met3"):
        end = LINE / 2 if layer == "met4" else 0.0
        return self.router.metal(layer, net, _box(x - LINE / 2, min(y0, y1) - end, x + LINE / 2, max(y0, y1) + end))

    def line(self, net, y, x0, x1, layer="met3"):
        end = LINE / 2 if layer == "met4" else 0.0
        return self.router.metal(layer, net, _box(min(x0, x1) - end, y - LINE / 2, max(x0, x1) + end, y + LINE / 2))

    # Side pin joined in met3 to a column beside its stage
    def jumper(self, net, pin, x):
        edge = pin.box.left if pin.side == "left" else pin.box.right
        self.router.metal("met3", net, _box(edge, pin.box.bottom, x, pin.box.top))

    # Ring pin of a stage joined to its node's column, its net from the connection table
    def join(self, name, port, x):
        self.jumper(RING[name][port], self.stages[name].pin(port), x)

    # Side pin lifted to met4 just inside its stage
    def up(self, net, pin):
        inside = 0.25
        x = grid.nearest(pin.box.left + inside if pin.side == "left" else pin.box.right - inside)
        y = pin.box.center().y
        self.router.via3(net, x, y)
        return db.DPoint(x, y)

    # met2 level between two met3 columns
    def level(self, net, y, x0, x1, taps=()):
        xs = (x0, x1) + tuple(taps)
        self.router.metal("met2", net, _box(min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13))
        for x in (x0, x1) + tuple(taps):
            self.router.via2(net, x, y)

    # Supply stack to met4, its met3 pad grown to the minimum area
    def stack(self, net, x, y):
        self.router.via1(net, x, y)
        self.router.via2(net, x, y)
        self.router.via3(net, x, y)
        self.router.metal("met3", net, _box(x - 0.17, y - 0.36, x + 0.17, y + 0.36))

    # ------------------------------------------------------------------
    # Ring section
    # ------------------------------------------------------------------
    def ring_rows(self, bottom):
        stage = self.stage
        b = stage.boundary
        right_left = STAGE_LEFT + b.width() + JUNCTION
        lower_y = grid.up(bottom - (-b.top), PITCH)
        upper_y = grid.up(lower_y - b.bottom + CHANNEL - b.bottom, PITCH)

        # Lower row upside down and turned, so that every inb faces the channel
        place = self.cell.instance
        s = {"XS1": place("XS1", stage, STAGE_LEFT + b.right, lower_y, mirror=True, flip=True),
             "XS4": place("XS4", stage, right_left + b.right, lower_y, mirror=True, flip=True),
             "XS2": place("XS2", stage, STAGE_LEFT - b.left, upper_y),
             "XS3": place("XS3", stage, right_left - b.left, upper_y)}
        self.stages = s
        left, right = STAGE_LEFT - OUTER, s["XS3"].boundary.right + OUTER
        junction = (s["XS2"].boundary.right + s["XS3"].boundary.left) / 2
        channel_top, channel_bottom = s["XS2"].boundary.bottom, s["XS1"].boundary.top
        levels = {net: channel_top - k * LEVEL for net, k in (("n1", 1), ("n2", 2), ("n4", 3), ("n3", 5))}
        pin = lambda name, port: s[name].pin(port)
        y_of = lambda name, port: pin(name, port).box.center().y

        # n1 on the left, n3 on the right, n2 and n4 in the junction
        self.probes = {}
        self.probes["n1"] = self.column("n1", left, y_of("XS1", "out") - LINE / 2, y_of("XS2", "ina") + LINE / 2)
        self.join("XS1", "out", left)
        self.join("XS2", "ina", left)
        self.probes["n3"] = self.column("n3", right, y_of("XS4", "ina") - LINE / 2, y_of("XS3", "out") + LINE / 2)
        self.join("XS3", "out", right)
        self.join("XS4", "ina", right)
        self.probes["n2"] = self.column("n2", junction, levels["n2"], y_of("XS2", "out") + LINE / 2)
        self.join("XS2", "out", junction)
        self.join("XS3", "ina", junction)
        self.probes["n4"] = self.column("n4", junction, y_of("XS4", "out") - LINE / 2, levels["n4"])
        self.join("XS4", "out", junction)
        self.join("XS1", "ina", junction)

        # Second inputs across the channel, each from where its node runs
        sources = {"n1": left, "n2": junction, "n4": junction, "n3": right}
        for name in ("XS3", "XS4", "XS2", "XS1"):
            net = RING[name]["inb"]
            source = sources[net]
            inb = pin(name, "inb")
            x, y = inb.box.center().x, levels[net]
            taps = {"n4": (N4_UP, ), "n3": (N3_UP, )}.get(net, ())
            self.level(net, y, source, x, taps)
            edge = inb.box.bottom if inb.side == "bottom" else inb.box.top
            self.column(net, x, y, edge)
        self.channel = (channel_bottom, channel_top)
        self.levels = levels
        self.ring_left, self.ring_right, self.junction = left, right, junction

        # Tail bias in met4 along each row, fed by a met3 column
        upper = [self.up("vbn", pin(n, "vbn")) for n in ("XS2", "XS3")]
        lower = [self.up("vbn", pin(n, "vbn")) for n in ("XS1", "XS4")]
        self.line("vbn", upper[0].y, upper[0].x, VBN + 0.17, "met4")
        self.line("vbn", lower[0].y, lower[0].x, lower[1].x, "met4")
        self.router.via3("vbn", VBN, upper[0].y)
        self.router.via3("vbn", VBN, lower[0].y)

        # Enable in met4 along each row, fed by a met3 column
        a, b, c = (self.up("enb", pin(*p)) for p in (("XS2", "enb"), ("XS2", "st"), ("XS3", "enb")))
        self.line("enb", a.y, a.x, ENB + 0.17, "met4")
        self.column("enb", b.x, b.y, a.y, "met4")
        self.router.via3("enb", ENB, a.y)
        self.enb_high = a.y
        a, b, c, d = (self.up("enb", pin(*p)) for p in (("XS1", "enb"), ("XS1", "st"), ("XS4", "enb"),
                                                          ("XS4", "st")))
        self.line("enb", a.y, b.x, c.x, "met4")
        self.column("enb", b.x, a.y, b.y, "met4")
        self.column("enb", d.x, a.y, d.y, "met4")
        self.router.via3("enb", ENB, a.y)
        self.enb_low = a.y
        self.st3 = self.up("st3", pin("XS3", "st"))

        # Rails joined across the junction and carried to the supply stacks
        for name in ("XS2", "XS1"):
            other = "XS3" if name == "XS2" else "XS4"
            for port in ("vdd", "vss"):
                y = self.rail_y(s[name], port)
                self.rail(port, y, s[name].boundary.left, s[other].boundary.right)
        self.wells(("XS2", "XS3"), ("XS1", "XS4"))
        return max(i.boundary.top for i in s.values())

    # Rail centre of a stage: vdd on the well side
    def rail_y(self, instance, port):
        box = instance.boundary
        top_is_vdd = instance.pin("vdd").side == "top"
        return box.top if (port == "vdd") == top_is_vdd else box.bottom

    # A met1 rail from x0 to x1, carried to the ring (vss) or the vdd stack
    def rail(self, net, y, x0, x1):
        half = 0.17
        if net == "vss":
            self.router.metal("met1", net, _box(RING_LEFT - 0.2, y - half, x1, y + half))
            self.vss_rails.append(y)
        else:
            self.router.metal("met1", net, _box(x0, y - half, VDD_STACK + 0.2, y + half))
            self.stack("vdd", VDD_STACK, y)
            self.vdd_rails.append(y)

    # One well across the junction of each row
    def wells(self, *rows):
        region = db.Region(self.stage.top.begin_shapes_rec(self.stage.index("nwell")))
        well = region.bbox().to_dtype(grid.DBU)
        for left, right in rows:
            placed = self.stages[left].trans * well
            x0, x1 = self.stages[left].boundary.right, self.stages[right].boundary.left
            self.cell.box("nwell", _box(x0 - 0.2, placed.bottom, x1 + 0.2, placed.top))

    # ------------------------------------------------------------------
    # Standard cells above the ring rows
    # ------------------------------------------------------------------
    def std_row(self, bottom):
        macros = {name: kitcells.macro(name) for name in (INVERTER, DELAY, TAP)}
        y = grid.nearest(bottom)

        # Cell left edges, each anchored input or output over its column, n1's buffer left of n3's
        anchors = {"XB3": ("A", N3_UP), "XB4": ("A", N4_UP), "XB2": ("A", self.junction), "XEN": ("Y", ENB)}
        plan = [("XB3", INVERTER), ("TAP0", TAP), ("XB4", INVERTER), ("XB2", INVERTER), ("XEN", INVERTER),
                ("XD", DELAY), ("TAP1", TAP)]
        placed, x = {}, None
        for name, macro in plan:
            if name in anchors:
                port, column = anchors[name]
                left = grid.nearest(column - _pin_x(macros[macro], port))
                x = left if x is None else max(x, left)
            placed[name] = self.cell.kit(name, macros[macro], x, y)
            x = round(x + macros[macro].width, 6)
        left = round(placed["XB3"].boundary.left - macros[INVERTER].width, 6)
        placed["XB1"] = self.cell.kit("XB1", macros[INVERTER], left, y)
        self.std = placed

        # Inputs and outputs lifted onto their columns
        router = self.router
        lifted = {}
        for name, port, net, column in (("XB3", "A", "n3", N3_UP), ("XB1", "A", "n1", self.ring_left), ("XB1", "Y", "ck", CK),
                                        ("XB4", "A", "n4", N4_UP), ("XB2", "A", "n2", self.junction),
                                        ("XEN", "Y", "enb", ENB), ("XD", "A", "enb", None), ("XEN", "A", "en", EN_DROP),
                                        ("XD", "X", "st3", None)):
            lifted[(name, port)] = lift(router, net, placed[name], port, column)
        self.lifted = lifted
        point = lifted[("XD", "A")]
        self.line("enb", point.y, ENB, point.x + LINE / 2)

        # Rails bridged across the row and carried out
        left = min(i.boundary.left for i in placed.values())
        right = max(i.boundary.right for i in placed.values())
        self.rail("vss", y, left, right)
        self.rail("vdd", y + macros[TAP].height, left, right)
        self.cell.box("nwell", _box(left, y + 1.305, right, y + 2.91))
        return y + macros[TAP].height

    # Columns from the ring rows up to the standard cells
    def ring_columns(self, row_bottom):
        s = self.stages
        lifted = self.lifted
        top = lambda key: lifted[key].y
        b0, t0 = self.channel

        self.column("n1", self.ring_left, s["XS2"].pin("ina").box.center().y, top(("XB1", "A")))
        self.column("n4", N4_UP, self.levels["n4"], top(("XB4", "A")))
        self.column("n3", N3_UP, self.levels["n3"], top(("XB3", "A")))
        self.column("n2", self.junction, s["XS2"].pin("out").box.center().y, top(("XB2", "A")))
        self.column("ck", CK, s["XS1"].boundary.bottom, top(("XB1", "Y")))
        self.column("enb", ENB, self.enb_low, top(("XEN", "Y")))
        self.probes["vbn"] = self.column("vbn", VBN, s["XS1"].pin("vbn").box.center().y, row_bottom - 0.51)
        self.router.via3("vbn", VBN, row_bottom - 0.51)
        self.column("vbn", VBN, row_bottom - 0.51, row_bottom + 0.3, "met4")

        # st3 from the delay cell down to stage 3
        x, y = lifted[("XD", "X")].x, lifted[("XD", "X")].y
        self.router.via3("st3", x, y)
        self.router.metal("met3", "st3", _box(x - 0.17, y - 0.36, x + 0.17, y + 0.36))
        self.column("st3", x, self.st3.y, y, "met4")
        self.line("st3", self.st3.y, self.st3.x, x, "met4")

    # ------------------------------------------------------------------
    # Bias section
    # ------------------------------------------------------------------
    def bias(self, bottom):
        y = bottom
        placed = {}
        for name, point, nets in reversed(BIAS):
            child = self.built[point]
            b = child.boundary
            x = grid.down(RING_RIGHT - 2 * PITCH - b.right, PITCH)
            y = grid.up(y - b.bottom, PITCH)
            instance = self.cell.instance(name, child, x, y)
            placed[name] = instance
            count = sum(1 for net in nets.values() if net != "vin")
            y = grid.up(instance.boundary.top + (count + 1) * LEVEL, PITCH)
            self.gap(instance, nets)
            if point.startswith("mirror_pfet"):
                self.rail("vdd", instance.boundary.top, instance.boundary.left, instance.boundary.right)
        self.bias_cells = placed
        return y

    # Pins of one cell up to their levels, then left to trunks or to the supply rails
    def gap(self, instance, nets):
        edge = instance.boundary.top
        pins = sorted(((instance.pin(port, "top"), net) for port, net in nets.items()), key=lambda p: p[0].box.center().x)
        k = 0
        for pin, net in pins:
            x = pin.box.center().x
            if net == "vin":
                self.router.via3(net, x, edge - 0.2)
                self.vin = x
                continue
            k += 1
            y = edge + k * LEVEL
            self.column(net, x, edge - 0.1, y + LINE / 2)
            target = VDD_STACK if net == "vdd" else VSS_STACK if net == "vss" else TRUNKS[net]
            self.line(net, y, x + LINE / 2 if target > x else x - LINE / 2, target)
            self.router.via3(net, target, y)
            self.trunks.setdefault(net, []).append(y)

    # ------------------------------------------------------------------
    # Whole column
    # ------------------------------------------------------------------
    def draw(self):
        router = self.router
        self.trunks = {}

        # Ring section from the bottom
        rows_top = self.ring_rows(1.70)
        row_bottom = grid.up(rows_top + STD_GAP, PITCH)
        row_top = self.std_row(row_bottom)
        self.ring_columns(row_bottom)
        content = self.cell.bbox()
        ring_section = db.DBox(RING_LEFT, grid.down(content.bottom - GuardRing.GAP, PITCH), RING_RIGHT,
                               grid.up(max(content.top, row_top) + 2 * GuardRing.GAP, PITCH))
        lower_ring = self.section_ring(ring_section)

        # en across the column between the sections
        y_en = grid.up(lower_ring.top + PITCH, PITCH)
        self.line("en", y_en, 0.0, WIDTH)
        point = self.lifted[("XEN", "A")]
        self.column("en", point.x, point.y, y_en)

        # Bias section above
        bias_bottom = grid.up(y_en + SECTION_GAP, PITCH)
        top = self.bias(bias_bottom + 1.0)
        bias_section = db.DBox(RING_LEFT, bias_bottom, RING_RIGHT, top)
        upper_ring = self.section_ring(bias_section)

        # Trunks in met4
        for net, ys in self.trunks.items():
            if net in ("vdd", "vss"):
                continue
            x = TRUNKS[net]
            low = {"en": y_en, "vbn": row_bottom - 0.51, "enb": self.enb_high}.get(net, min(ys))
            self.column(net, x, low - 0.17, max(ys) + 0.17, "met4")
        router.via3("en", TRUNKS["en"], y_en)

        # Boundary, supply rails and pins
        height = grid.up(upper_ring.top + 0.4, PITCH)
        boundary = self.cell.draw_boundary(db.DBox(0.0, 0.0, WIDTH, height))
        router.metal("met4", "vin", _box(self.vin - LINE / 2, self.bias_cells["XV"].boundary.top - 0.2 - LINE / 2,
                                         self.vin + LINE / 2, height))
        self.column("ck", CK, 0.0, self.stages["XS1"].boundary.bottom)
        for net, x in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
            router.metal("met4", net, _box(x - RAIL_WIDTH / 2, 0.0, x + RAIL_WIDTH / 2, height))
        for y in self.vss_rails:
            self.stack("vss", VSS_STACK, y)
        self.cell.pin("vin", "met4", _box(self.vin - 0.17, height - 0.34, self.vin + 0.17, height))
        self.cell.pin("ck", "met3", _box(CK - 0.17, 0.0, CK + 0.17, 0.34))
        self.cell.pin("en", "met3", _box(0.0, y_en - 0.17, 0.34, y_en + 0.17))
        self.cell.pin("en", "met3", _box(WIDTH - 0.34, y_en - 0.17, WIDTH, y_en + 0.17))
        for net, x in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
            for y0, y1 in ((0.0, 0.34), (height - 0.34, height)):
                self.cell.pin(net, "met4", _box(x - 0.3, y0, x + 0.3, y1))

        # Probe labels
        for net, box in self.probes.items():
            self.cell.probe(net, "met3", box)
        router.check()
        if boundary.width() > 20.0:
            raise RouteError(f"cell ffvco is {boundary.width():g} um wide, over the 20 um column")
        return self.cell

    # One substrate ring around a section, its vdd side bare so that the rails cross it in met1
    def section_ring(self, inner):
        ring = GuardRing(self.router, "vss", "ptap", inner, strap="bottom", bare=("right",), gap=0.0, pitch=RING_CONTACTS)
        return ring.close(widen=False)


# Centre of a kit cell's widest pin shape, from the cell's left edge
def _pin_x(macro, port):
    boxes = [box for net, _, box in macro.pins if net == port]
    return max(boxes, key=lambda b: (min(b.width(), b.height()), b.area())).center().x
