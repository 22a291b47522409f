# ----------------------------------------------------------------------------
# mimcap.py: MIM unit array with dummy ring and sampling switch
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .. import grid, magicgen, tech
from ..cell import Cell
from ..errors import PointError
from ..magicgen import Field, number, read_name, token
from ..route import VIA1_MET2, Channel, EdgeRails, GuardRing, Router, TapRail, connect

PORTS = ("vin", "hold", "sample", "sampleb", "vdd", "vss")
NAME_FIELDS = (Field.value("w", "the unit width"), Field.value("l", "the unit length", "L"),
               Field.count("r", "the row count"), Field.count("c", "the column count"),
               Field.value("n", "the switch nfet width"), Field.value("ln", "the switch nfet length", "L"),
               Field.value("p", "the switch pfet width"), Field.value("lp", "the switch pfet length", "L"), Field.ring())

# Array spacing (um)
COLUMN_GAP = 0.60
DEVICE_GAP = 0.40
ROW_GAP = 1.20
BUS_WIDTH = 0.50
BAR_GAP = 0.50
LINK_STEP = 0.70
ARRAY_GAP = 1.00
SPINE_GAP = 0.50


class MimcapError(PointError):
    pass


@dataclass(frozen=True)
class Mimcap:
    w: float = 5.0
    l: float = 5.0
    rows: int = 2
    columns: int = 2
    nfet_w: float = 0.84
    nfet_l: float = 0.15
    pfet_w: float = 0.84
    pfet_l: float = 0.35
    ring: bool = True

    def __post_init__(self):
        for key in ("rows", "columns"):
            value = getattr(self, key)
            if not isinstance(value, int) or value < 1:
                raise MimcapError(f"cell {self.name}: cap_mim_m3_1 {key} = {value!r} must be a whole number of 1 or more")
        self.roles()

    @property
    def name(self):
        return (f"mimcap_w{token(self.w)}_l{token(self.l)}_r{self.rows}_c{self.columns}"
                f"_n{token(self.nfet_w)}_ln{token(self.nfet_l)}_p{token(self.pfet_w)}_lp{token(self.pfet_l)}_g{int(self.ring)}")

    @classmethod
    def from_name(cls, name):
        w, l, rows, columns, nfet_w, nfet_l, pfet_w, pfet_l, ring = read_name(name, "mimcap", NAME_FIELDS, MimcapError)
        return cls(number(w), number(l), int(rows), int(columns), number(nfet_w), number(nfet_l), number(pfet_w),
                   number(pfet_l), ring == "1")

    @property
    def units(self):
        return self.rows * self.columns

    # The switch is low-Vt, since no regular-Vt gate tried settled within 200 ns near 1 V at ss and
    # -40 C. Half-size dummies with source and drain on hold take back the charge that each switch
    # device lets go.
    def roles(self):
        found = {}
        for role, device, make in (("C", "cap_mim_m3_1", lambda: magicgen.MimRequest(self.w, self.l)),
                                   ("MN", "nfet_lvt", lambda: magicgen.Request("nfet_lvt", self.nfet_w, self.nfet_l)),
                                   ("MP", "pfet_lvt", lambda: magicgen.Request("pfet_lvt", self.pfet_w, self.pfet_l)),
                                   ("MND", "nfet_lvt dummy", lambda: magicgen.Request("nfet_lvt", self.nfet_w / 2, self.nfet_l)),
                                   ("MPD", "pfet_lvt dummy", lambda: magicgen.Request("pfet_lvt", self.pfet_w / 2, self.pfet_l))):
            try:
                found[role] = make()
            except (magicgen.DeviceError, ValueError) as error:
                text = str(error).removeprefix("cap_mim_m3_1 ")
                raise MimcapError(f"cell {self.name}: {device} {text}") from error
        return found

    def requests(self):
        return list(self.roles().values())

    # Netlist values
    def netlist_values(self):
        return {"model": None, "values": {"w": self.w, "l": self.l, "units": self.units,
                                          "wn": self.nfet_w, "ln": self.nfet_l, "wp": self.pfet_w, "lp": self.pfet_l,
                                          "wnd": self.nfet_w / 2, "wpd": self.pfet_w / 2}}

    # Cell layout
    def build(self, devices):
        roles = {role: devices[request] for role, request in self.roles().items()}
        cell = Cell(self.name)
        router = Router(cell)
        switch = self._switch(cell, router, roles)
        self._array(cell, router, roles["C"], switch.right, switch.bottom - ARRAY_GAP)

        # Substrate ring or edge rails, and spines. The switch sits above the array, so that no port
        # runs down the array to its pin on the top edge.
        body = GuardRing(router, "vss", "ptap", strap="top") if self.ring else EdgeRails(router, "vss", "ptap")
        router.finish(body, cell.bbox().right + SPINE_GAP, PORTS, order=("hold", "vss", "vin"), edges=("top",))
        return cell

    def _switch(self, cell, router, roles):
        pfet, nfet, pdummy, ndummy = roles["MP"], roles["MN"], roles["MPD"], roles["MND"]
        width = max(pfet.bbox.width(), nfet.bbox.width())
        step = grid.up(width + DEVICE_GAP)
        column = lambda device, i: grid.nearest(i * step + width / 2 - device.bbox.center().x)

        # The dummies sit on opposite sides, since their gate stubs cross the gate channel and would
        # meet in one column.
        upper = Channel(router, ["vin", "vss", "hold"], 0.0)
        mp = cell.place("MP", pfet, column(pfet, 0), upper.bottom + pfet.bbox.bottom, mirror=True)
        mpd = cell.place("MPD", pdummy, column(pdummy, 1), upper.bottom + pdummy.bbox.bottom, mirror=True)
        gates = Channel(router, ["sampleb", "sample"], min(mp.bbox.bottom, mpd.bbox.bottom) - GuardRing.reach("ntap"))
        mn = cell.place("MN", nfet, column(nfet, 0), gates.bottom - nfet.bbox.top)
        mnd = cell.place("MND", ndummy, column(ndummy, -1), gates.bottom - ndummy.bbox.top)
        lower = Channel(router, ["vin", "vss", "hold"], min(mn.bbox.bottom, mnd.bbox.bottom))
        connect(mp, gates, upper, "sampleb", "hold", "vin")
        connect(mpd, gates, upper, "sample", "hold", "hold")
        connect(mn, gates, lower, "sample", "vin", "hold")
        connect(mnd, gates, lower, "sampleb", "hold", "hold")
        for channel in (upper, gates, lower):
            channel.draw()

        # A vss track shields each strip channel, since the held node moves with vin through any coupling.
        for channel in (upper, lower):
            tracks = [t for net in ("vin", "hold") for t in router.conductors[net]
                      if abs(t.center().y - channel.ys[net]) < 1e-6]
            router.track("vss", channel.ys["vss"], min(t.left for t in tracks), max(t.right for t in tracks))

        low = min(p.bbox.left for p in (mp, mpd, mn, mnd))
        high = max(p.bbox.right for p in (mp, mpd, mn, mnd))
        if self.ring:
            well = GuardRing(router, "vdd", "ntap", db.DBox(low, min(mp.bbox.bottom, mpd.bbox.bottom), high, upper.top),
                             strap="top", bare=("bottom",))
            well.close(widen=False)
            return db.DBox(low, lower.bottom, well.well.right, well.well.top)

        # n-well tap above the pfets, one well over both, on the ring's footprint
        reach = GuardRing.reach("ntap")
        width = tech.rule("licon.size") + 2 * tech.rule("tap.licon.enclosure")
        rail = TapRail(router, "vdd", "ntap", low, high, grid.nearest(upper.top + GuardRing.GAP + width / 2))
        vias = rail.xs[::2]
        for x in vias:
            router.via1("vdd", x, rail.y)
        router.track("vdd", rail.y, vias[0] - VIA1_MET2[0] / 2, vias[-1] + VIA1_MET2[0] / 2)
        well = cell.box("nwell", db.DBox(low - reach, gates.top, high + reach, rail.y + rail.reach()))
        return db.DBox(low, lower.bottom, well.right, well.top)

    def _array(self, cell, router, unit, right, top):
        pitch_x = grid.up(unit.bbox.width() + COLUMN_GAP)
        pitch_y = grid.up(unit.bbox.height() + ROW_GAP)
        count_x, count_y = self.columns + 2, self.rows + 2

        # Array origin under the switch
        span = (count_x - 1) * pitch_x + unit.bbox.width() + BAR_GAP + BUS_WIDTH / 2 + LINK_STEP
        origin_x = grid.nearest(right - span - unit.bbox.left)
        origin_y = grid.nearest(top - (count_y - 1) * pitch_y - unit.bbox.top)

        # Units in a dummy ring
        placed = {}
        for j in range(count_y):
            for i in range(count_x):
                active = 0 < i <= self.columns and 0 < j <= self.rows
                name = f"{'C' if active else 'D'}{j}_{i}"
                placed[i, j] = (active, cell.place(name, unit, origin_x + i * pitch_x, origin_y + j * pitch_y))
        first = placed[0, 0][1].bbox
        last = placed[count_x - 1, count_y - 1][1].bbox
        sheet = db.DBox(first.left, first.bottom, last.right, last.top)

        # The rows of bottom plates are joined beside their contacts, so that no met3 lies under the
        # hold wiring in the row gaps.
        for j in range(count_y):
            row = placed[0, j][1].bbox
            router.metal("met3", "vss", db.DBox(sheet.left, row.bottom, sheet.right, row.top))
        for i in range(count_x):
            column = placed[i, 0][1].bbox
            contact = placed[i, 0][1].trans * unit.bottom_contact
            right = column.right + (COLUMN_GAP if i < count_x - 1 else 0.0)
            router.metal("met3", "vss", db.DBox(contact.left, sheet.bottom, right, sheet.top))

        # Dummy plates shorted
        for (i, j), (active, device) in placed.items():
            if active:
                continue
            top = device.trans * unit.top
            contact = device.trans * unit.bottom_contact
            router.metal("met4", "vss", db.DBox(top.left, top.bottom, contact.right, top.top))

        # Hold buses in row gaps
        bar_left = grid.up(sheet.right + BAR_GAP)
        bar_right = grid.up(bar_left + BUS_WIDTH)
        buses = []
        for j in range(1, self.rows + 1, 2):
            gap_bottom = placed[0, j][1].bbox.top
            centre = grid.nearest(gap_bottom + (pitch_y - unit.bbox.height()) / 2)
            bus = db.DBox(placed[1, j][1].bbox.left, centre - BUS_WIDTH / 2, bar_right, centre + BUS_WIDTH / 2)
            buses.append(router.metal("met4", "hold", bus))
            for row in (j, j + 1):
                if row > self.rows:
                    continue
                for i in range(1, self.columns + 1):
                    top = placed[i, row][1].trans * unit.top
                    if row == j:
                        router.metal("met4", "hold", db.DBox(top.left, top.top - BUS_WIDTH, top.right, bus.bottom + BUS_WIDTH))
                    else:
                        router.metal("met4", "hold", db.DBox(top.left, bus.top - BUS_WIDTH, top.right, top.bottom + BUS_WIDTH))
        router.metal("met4", "hold", db.DBox(bar_left, buses[0].bottom, bar_right, buses[-1].top))

        # Links to the switch
        hold_y = grid.nearest(buses[-1].center().y)
        bar_x = grid.nearest((bar_left + bar_right) / 2)
        router.via3("hold", bar_x, hold_y)
        router.via2("hold", bar_x + LINK_STEP, hold_y)
        router.metal("met3", "hold", db.DBox(bar_x, hold_y - 0.16, bar_x + LINK_STEP, hold_y + 0.16))
        router.track("hold", hold_y, bar_x + LINK_STEP - 0.25, bar_x + LINK_STEP + 0.25)

        vss_x = grid.nearest(sheet.right - LINK_STEP)
        vss_y = grid.nearest(sheet.top - LINK_STEP)
        router.via2("vss", vss_x, vss_y)
        router.track("vss", vss_y, vss_x - 0.25, vss_x + 0.25)
